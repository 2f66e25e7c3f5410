v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} 0 -300 0 0 0.4 0.4 {}
C {ipin.sym} 60 -240 0 0 {name=p1 lab=VIN}
C {opin.sym} 200 -240 0 0 {name=p2 lab=VOUT}
C {ipin.sym} 340 -240 0 0 {name=p3 lab=TRACK}
C {iopin.sym} 480 -240 0 0 {name=p4 lab=VDDA}
C {iopin.sym} 620 -240 0 0 {name=p5 lab=VSS}
T {PHASES} 0 -60 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 40 0 0 {name=Minv1n
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 10 0 1 {name=l14 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 140 70 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 40 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 40 0 0 {name=l17 sig_type=std_logic lab=TRACK}
T {plain inverter, re-drives TRACK on VDDA} 250 0 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 40 0 0 {name=Minv1p
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 10 0 1 {name=l20 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 70 0 1 {name=l21 sig_type=std_logic lab=hold_early}
C {lab_pin.sym} 840 40 0 1 {name=l22 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 40 0 0 {name=l23 sig_type=std_logic lab=TRACK}
T {plain inverter} 950 0 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 40 0 0 {name=Mdelayn
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 10 0 1 {name=l26 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 1540 70 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 40 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 40 0 0 {name=l29 sig_type=std_logic lab=hold_early}
T {long and narrow: falls about 0.4 ns late, so boot_bottom collapses before the gate discharge starts} 1650 0 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 260 0 0 {name=Mdelayp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 230 0 1 {name=l32 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 140 290 0 1 {name=l33 sig_type=std_logic lab=track_late}
C {lab_pin.sym} 140 260 0 1 {name=l34 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 260 0 0 {name=l35 sig_type=std_logic lab=hold_early}
T {fast rise, the kick only waits for Mbottom to let go} 250 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 260 0 0 {name=Mdelaycap
l=1u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 230 0 1 {name=l38 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 290 0 1 {name=l39 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 260 0 1 {name=l40 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 260 0 0 {name=l41 sig_type=std_logic lab=track_late}
T {MOS cap, about 10 fF: holds track_late within 0.1 V of the rails against coupling from hold} 950 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 260 0 0 {name=Mnoran
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 230 0 1 {name=l44 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1540 290 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1540 260 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1500 260 0 0 {name=l47 sig_type=std_logic lab=TRACK}
T {NOR: hold ends at once when tracking starts} 1650 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 480 0 0 {name=Mnorbn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 450 0 1 {name=l50 sig_type=std_logic lab=hold}
C {lab_pin.sym} 140 510 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 480 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 480 0 0 {name=l53 sig_type=std_logic lab=track_late}
T {NOR} 250 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 480 0 0 {name=Mnorap
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 450 0 1 {name=l56 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 510 0 1 {name=l57 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 840 480 0 1 {name=l58 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 800 480 0 0 {name=l59 sig_type=std_logic lab=TRACK}
T {NOR pull-up, kept small to limit kick into track_late} 950 440 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 480 0 0 {name=Mnorbp
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 450 0 1 {name=l62 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 1540 510 0 1 {name=l63 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1540 480 0 1 {name=l64 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1500 480 0 0 {name=l65 sig_type=std_logic lab=track_late}
T {NOR pull-up} 1650 440 0 0 0.2 0.2 {layer=8}
T {SAMPLING SWITCH AND BOOT CAPACITOR} 0 820 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 920 0 0 {name=Msample1
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 890 0 1 {name=l69 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 140 950 0 1 {name=l70 sig_type=std_logic lab=mid}
C {lab_pin.sym} 140 920 0 1 {name=l71 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 100 920 0 0 {name=l72 sig_type=std_logic lab=gate}
T {stacked pair: 1.8 kOhm at slow_cold, 0.24 nA off at fast_hot. Minimum L gives the lowest off current per on conductance here} 250 880 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 920 0 0 {name=Msample2
l=0.13u
w=1.1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 890 0 1 {name=l75 sig_type=std_logic lab=VOUT}
C {lab_pin.sym} 840 950 0 1 {name=l76 sig_type=std_logic lab=mid}
C {lab_pin.sym} 840 920 0 1 {name=l77 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 800 920 0 0 {name=l78 sig_type=std_logic lab=gate}
T {isolated p-well, bulk on boot_bottom: at VIN while tracking, at VSS in hold} 950 880 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 920 0 0 {name=Minput
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 890 0 1 {name=l81 sig_type=std_logic lab=VIN}
C {lab_pin.sym} 1540 950 0 1 {name=l82 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1540 920 0 1 {name=l83 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1500 920 0 0 {name=l84 sig_type=std_logic lab=gate}
T {weak on purpose: boot_bottom and the gate ramp over tens of ns, so the top plate follows and gate to VOUT stays near VDDA} 1650 880 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1140 0 0 {name=Mbottom
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1110 0 1 {name=l87 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 140 1170 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 1140 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 1140 0 0 {name=l90 sig_type=std_logic lab=hold_early}
T {collapses boot_bottom within about 0.5 ns, ahead of the gate discharge} 250 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 1140 0 0 {name=Mcharge
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 840 1110 0 1 {name=l93 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 840 1170 0 1 {name=l94 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 840 1140 0 1 {name=l95 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 800 1140 0 0 {name=l96 sig_type=std_logic lab=gate}
T {recharges Cboot in hold, 3 us is ample} 950 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1140 0 0 {name=Mpass
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 1110 0 1 {name=l99 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1540 1170 0 1 {name=l100 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1540 1140 0 1 {name=l101 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 1500 1140 0 0 {name=l102 sig_type=std_logic lab=pass_gate}
T {connects Cboot to the gate, charges about 15 fF in a few ns} 1650 1100 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1360 0 0 {name=Mpassoff
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 140 1330 0 1 {name=l105 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 140 1390 0 1 {name=l106 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 140 1360 0 1 {name=l107 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 100 1360 0 0 {name=l108 sig_type=std_logic lab=track_late}
T {turns Mpass off in hold, outdrives Mfollow} 250 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1360 0 0 {name=Mkick
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 1330 0 1 {name=l111 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 840 1390 0 1 {name=l112 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 840 1360 0 1 {name=l113 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1360 0 0 {name=l114 sig_type=std_logic lab=track_late}
T {starts the track phase by pulling pass_gate to boot_bottom} 950 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1360 0 0 {name=Mfollow
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1540 1330 0 1 {name=l117 sig_type=std_logic lab=pass_gate}
C {lab_pin.sym} 1540 1390 0 1 {name=l118 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1540 1360 0 1 {name=l119 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 1500 1360 0 0 {name=l120 sig_type=std_logic lab=gate}
T {keeps pass_gate on boot_bottom above VDDA - Vth, weak so Mpassoff wins in hold} 1650 1320 0 0 0.2 0.2 {layer=8}
T {GATE DISCHARGE} 0 1700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1800 0 0 {name=Mcasc
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 140 1770 0 1 {name=l124 sig_type=std_logic lab=gate}
C {lab_pin.sym} 140 1830 0 1 {name=l125 sig_type=std_logic lab=casc}
C {lab_pin.sym} 140 1800 0 1 {name=l126 sig_type=std_logic lab=casc}
C {lab_pin.sym} 100 1800 0 0 {name=l127 sig_type=std_logic lab=VDDA}
T {isolated p-well with bulk on casc, which sits at VDDA while tracking} 250 1760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 1800 0 0 {name=Mdischarge
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 840 1770 0 1 {name=l130 sig_type=std_logic lab=casc}
C {lab_pin.sym} 840 1830 0 1 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1800 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 1800 0 0 {name=l133 sig_type=std_logic lab=hold}
T {gate discharge in about 1 ns} 950 1760 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1800 0 0 {name=Mcaschold
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1540 1770 0 1 {name=l136 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1540 1830 0 1 {name=l137 sig_type=std_logic lab=casc}
C {lab_pin.sym} 1540 1800 0 1 {name=l138 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1500 1800 0 0 {name=l139 sig_type=std_logic lab=hold}
T {holds casc at VDDA while tracking, so Mcasc sees VIN, not VIN + Vth} 1650 1760 0 0 0.2 0.2 {layer=8}
T {CAPACITORS} 0 2140 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 120 2240 0 0 {name=Cboot
model=cap_cmim
w=14e-6
l=14e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 120 2210 0 1 {name=l143 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 120 2270 0 1 {name=l144 sig_type=std_logic lab=boot_bottom}
T {0.30 pF, 20x the gate-side load: about 0.96 VDDA reaches the gate} 250 2200 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/cap_cmim.sym} 820 2240 0 0 {name=Cslope
model=cap_cmim
w=7e-6
l=7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 820 2210 0 1 {name=l147 sig_type=std_logic lab=boot_bottom}
C {lab_pin.sym} 820 2270 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {75 fF: with Minput it sets the gate ramp, and it absorbs the kick from pass_gate} 950 2200 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 120 2460 0 0 {name=Cwire_gate
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 120 2430 0 1 {name=l151 sig_type=std_logic lab=gate}
C {lab_pin.sym} 120 2490 0 1 {name=l152 sig_type=std_logic lab=VSS}
T {wiring estimate} 250 2420 0 0 0.2 0.2 {layer=8}
C {devices/capa.sym} 820 2460 0 0 {name=Cwire_top
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {lab_pin.sym} 820 2430 0 1 {name=l155 sig_type=std_logic lab=boot_top}
C {lab_pin.sym} 820 2490 0 1 {name=l156 sig_type=std_logic lab=VSS}
T {wiring estimate} 950 2420 0 0 0.2 0.2 {layer=8}
