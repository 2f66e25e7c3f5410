.subckt cdac_side TOP U0 U1 U2 U3 U4 U5 U6 U7 U8 U9 U10 U11 U12 U13 U14 U15
+ U16 U17 U18 U19 U20 U21 U22 U23 U24 U25 U26 U27 U28 U29 U30
+ D3 D2 D1 D0 VREF VSS

* cap_cmim PLUS is the MIM top plate and MINUS the Metal5 bottom plate. The model holds
* no substrate capacitance on either pin, but in layout the bottom plate lies nearer the
* substrate and carries the larger parasitic, so PLUS goes to TOP and MINUS to the driver.

* DEM UNITS, 16 CU EACH
* A 3.17 um square cell gives 15.58 fF (1.5 fF/um2 plus 40 aF/um of edge), 4 Cu of 3.895 fF.
Xdrv0 U0 B0 VREF VSS cdac_driver
Xcu0a TOP B0 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu0b TOP B0 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu0c TOP B0 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu0d TOP B0 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv1 U1 B1 VREF VSS cdac_driver
Xcu1a TOP B1 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu1b TOP B1 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu1c TOP B1 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu1d TOP B1 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv2 U2 B2 VREF VSS cdac_driver
Xcu2a TOP B2 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu2b TOP B2 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu2c TOP B2 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu2d TOP B2 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv3 U3 B3 VREF VSS cdac_driver
Xcu3a TOP B3 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu3b TOP B3 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu3c TOP B3 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu3d TOP B3 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv4 U4 B4 VREF VSS cdac_driver
Xcu4a TOP B4 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu4b TOP B4 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu4c TOP B4 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu4d TOP B4 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv5 U5 B5 VREF VSS cdac_driver
Xcu5a TOP B5 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu5b TOP B5 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu5c TOP B5 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu5d TOP B5 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv6 U6 B6 VREF VSS cdac_driver
Xcu6a TOP B6 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu6b TOP B6 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu6c TOP B6 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu6d TOP B6 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv7 U7 B7 VREF VSS cdac_driver
Xcu7a TOP B7 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu7b TOP B7 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu7c TOP B7 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu7d TOP B7 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv8 U8 B8 VREF VSS cdac_driver
Xcu8a TOP B8 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu8b TOP B8 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu8c TOP B8 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu8d TOP B8 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv9 U9 B9 VREF VSS cdac_driver
Xcu9a TOP B9 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu9b TOP B9 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu9c TOP B9 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu9d TOP B9 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv10 U10 B10 VREF VSS cdac_driver
Xcu10a TOP B10 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu10b TOP B10 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu10c TOP B10 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu10d TOP B10 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv11 U11 B11 VREF VSS cdac_driver
Xcu11a TOP B11 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu11b TOP B11 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu11c TOP B11 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu11d TOP B11 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv12 U12 B12 VREF VSS cdac_driver
Xcu12a TOP B12 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu12b TOP B12 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu12c TOP B12 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu12d TOP B12 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv13 U13 B13 VREF VSS cdac_driver
Xcu13a TOP B13 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu13b TOP B13 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu13c TOP B13 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu13d TOP B13 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv14 U14 B14 VREF VSS cdac_driver
Xcu14a TOP B14 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu14b TOP B14 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu14c TOP B14 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu14d TOP B14 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv15 U15 B15 VREF VSS cdac_driver
Xcu15a TOP B15 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu15b TOP B15 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu15c TOP B15 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu15d TOP B15 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv16 U16 B16 VREF VSS cdac_driver
Xcu16a TOP B16 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu16b TOP B16 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu16c TOP B16 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu16d TOP B16 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv17 U17 B17 VREF VSS cdac_driver
Xcu17a TOP B17 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu17b TOP B17 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu17c TOP B17 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu17d TOP B17 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv18 U18 B18 VREF VSS cdac_driver
Xcu18a TOP B18 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu18b TOP B18 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu18c TOP B18 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu18d TOP B18 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv19 U19 B19 VREF VSS cdac_driver
Xcu19a TOP B19 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu19b TOP B19 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu19c TOP B19 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu19d TOP B19 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv20 U20 B20 VREF VSS cdac_driver
Xcu20a TOP B20 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu20b TOP B20 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu20c TOP B20 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu20d TOP B20 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv21 U21 B21 VREF VSS cdac_driver
Xcu21a TOP B21 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu21b TOP B21 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu21c TOP B21 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu21d TOP B21 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv22 U22 B22 VREF VSS cdac_driver
Xcu22a TOP B22 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu22b TOP B22 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu22c TOP B22 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu22d TOP B22 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv23 U23 B23 VREF VSS cdac_driver
Xcu23a TOP B23 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu23b TOP B23 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu23c TOP B23 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu23d TOP B23 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv24 U24 B24 VREF VSS cdac_driver
Xcu24a TOP B24 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu24b TOP B24 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu24c TOP B24 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu24d TOP B24 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv25 U25 B25 VREF VSS cdac_driver
Xcu25a TOP B25 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu25b TOP B25 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu25c TOP B25 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu25d TOP B25 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv26 U26 B26 VREF VSS cdac_driver
Xcu26a TOP B26 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu26b TOP B26 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu26c TOP B26 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu26d TOP B26 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv27 U27 B27 VREF VSS cdac_driver
Xcu27a TOP B27 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu27b TOP B27 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu27c TOP B27 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu27d TOP B27 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv28 U28 B28 VREF VSS cdac_driver
Xcu28a TOP B28 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu28b TOP B28 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu28c TOP B28 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu28d TOP B28 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv29 U29 B29 VREF VSS cdac_driver
Xcu29a TOP B29 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu29b TOP B29 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu29c TOP B29 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu29d TOP B29 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrv30 U30 B30 VREF VSS cdac_driver
Xcu30a TOP B30 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu30b TOP B30 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu30c TOP B30 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcu30d TOP B30 cap_cmim w=3.17u l=3.17u  $ 4 Cu

* BINARY LSBS
Xdrvd3 D3 BD3 VREF VSS cdac_driver
Xcd3a TOP BD3 cap_cmim w=3.17u l=3.17u  $ 4 Cu
Xcd3b TOP BD3 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrvd2 D2 BD2 VREF VSS cdac_driver
Xcd2 TOP BD2 cap_cmim w=3.17u l=3.17u  $ 4 Cu

Xdrvd1 D1 BD1 VREF VSS cdac_driver
Xcd1 TOP BD1 cap_cmim w=3.17u l=1.56u  $ 2 Cu, half a unit cell

Xdrvd0 D0 BD0 VREF VSS cdac_driver
Xcd0 TOP BD0 cap_cmim w=1.56u l=1.56u  $ 1 Cu, 2.4 um2 clears MIM.a and MIM.f

* DUMMY
Xcdummy TOP VSS cap_cmim w=1.56u l=1.56u  $ 1 Cu, makes the side 512 Cu
.ends cdac_side
