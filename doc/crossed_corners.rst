Crossed corners
===============

The sign-off corners of clearshuffle-sar pair slow devices with a cold, low supply and fast
devices with a hot, high supply. We ran the shortest bench of each block at eight crossings
that pair process, supply, temperature and passives the other ways round. Every figure here
comes from the schematics. The leaf cells are netlisted from xschem, and cdac_side is the
hand-written SPICE with its estimated wire loads, because no layout had been drawn when these
runs were made. No mismatch was run, so the comparator offset rows, which are judged over
mismatch samples, are not covered by this note.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - VDDA
     - Temperature
     - Resistors, capacitors and HBT
   * - slow_hot_low
     - ss
     - 1.08 V
     - 70 C
     - wcs
   * - slow_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 70 C
     - bcs
   * - fast_cold_high
     - ff
     - 1.32 V
     - 0 C
     - bcs
   * - sf_cold_low
     - sf
     - 1.08 V
     - 0 C
     - typical
   * - fs_cold_low
     - fs
     - 1.08 V
     - 0 C
     - typical
   * - slow_devices_fast_passives
     - ss
     - 1.2 V
     - 27 C
     - bcs
   * - fast_devices_slow_passives
     - ff
     - 1.2 V
     - 27 C
     - wcs

The reference is 1.0 V at every crossing. In the kit's corner library sf is slow NMOS with
fast PMOS, and fs the reverse.

Running
-------

``make crossed`` runs ``crossed/run.sh``, which runs the bootstrap, settling, droop, cdac and
comparator benches once at each crossing, three runs at a time, with the comparator runs last.
Each run is one call in a folder of its own::

    signoff sim crossed/crossed.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossed/BENCH/CROSSING

``crossed/crossed.toml`` includes ``signoff/clearshuffle.toml`` and adds the crossings as
corners. Every row therefore keeps the specification's limit and is judged at the crossing
named, the settling and droop rows too, which the sign-off holds at one corner each. The script
gathers the judged rows in ``build/crossed/values.csv`` and writes the commit and the state of
the working tree before and after the runs to ``build/crossed/state.txt``. It exits non-zero
when a run fails, a row is missed, or a run leaves no judged row. Benches can be named on its
command line to rerun only those (``crossed/run.sh comparator``).

The figures below come from ``make crossed`` on a clean checkout of commit daa870a, with only
``crossed/`` and the Makefile target added. The 40 runs took 34 minutes with three at a time.

Results
-------

The columns are the rows switch_on_resistance, switch_leakage, switch_device_voltage,
settling_error, hold_droop, cdac_settling, cdac_top_parasitic, comparator_noise,
comparator_decision_time, comparator_energy and comparator_sequence_errors, in that order. The
first line gives each row's limit. The comparator noise is the worst of 0.5, 0.25 and 0 V
common mode.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Crossing
     - Ron (kOhm)
     - Leakage (nA)
     - Device voltage (V)
     - Settling (LSB)
     - Droop (LSB)
     - D8 settling (ns)
     - Top-plate parasitic (fF)
     - Noise (uV)
     - Decision (ns)
     - Energy (pJ)
     - Sequence errors
   * - limit
     - 2
     - 0.3
     - 1.5
     - 0.5
     - 0.5
     - 50
     - 60
     - 450
     - 100
     - 0.3
     - 0
   * - slow_hot_low
     - 1.92
     - 0.029
     - 1.17
     - 0.0044
     - 0.075
     - 5.66
     - 54.0
     - 422
     - 9.24
     - 0.162
     - 0
   * - slow_cold_high
     - 1.17
     - 0.023
     - 1.43
     - 0.0067
     - 0.069
     - 4.94
     - 54.0
     - 338
     - 4.39
     - 0.248
     - 0
   * - fast_hot_low
     - 1.70
     - 0.237
     - 1.16
     - 0.0998
     - 0.393
     - 2.89
     - 54.0
     - **480 (missed)**
     - 4.69
     - 0.174
     - 0
   * - fast_cold_high
     - 1.13
     - 0.031
     - 1.42
     - 0.0295
     - 0.016
     - 2.49
     - 54.0
     - 386
     - 2.75
     - 0.255
     - 0
   * - sf_cold_low
     - 1.70
     - 0.024
     - 1.17
     - 0.0066
     - 0.014
     - 3.23
     - 54.0
     - 360
     - 6.59
     - 0.159
     - 0
   * - fs_cold_low
     - 1.55
     - 0.027
     - 1.18
     - 0.0069
     - 0.0030
     - 4.02
     - 54.0
     - 323
     - 7.55
     - 0.157
     - 0
   * - slow_devices_fast_passives
     - 1.48
     - 0.025
     - 1.30
     - 0.0075
     - 0.079
     - 4.34
     - 54.0
     - 376
     - 5.63
     - 0.187
     - 0
   * - fast_devices_slow_passives
     - 1.32
     - 0.051
     - 1.29
     - 0.0281
     - 0.051
     - 3.16
     - 54.0
     - 395
     - 3.89
     - 0.225
     - 0

Of the 88 judged figures, 87 meet their rows. Six rows reach their worst value at a crossing
rather than at a sign-off corner:

- switch on resistance, 1.92 kOhm at slow_hot_low against 1.76 kOhm at slow_cold
- device voltage, 1.43 V at slow_cold_high against 1.41 V at fast_hot
- comparator noise, 480 uV at fast_hot_low against 451 uV at fast_hot
- D8 settling, 5.66 ns at slow_hot_low against 5.1 ns at slow_cold
- settling error, 0.0998 LSB at fast_hot_low against 0.0042 LSB at slow_cold
- hold droop, 0.393 LSB at fast_hot_low against 0.387 LSB at fast_hot

A hot die on a low supply is the worst case for four of them, and the sign-off corners hold no
such pairing.

Comparator noise at fast_hot_low
--------------------------------

comparator_noise misses at fast_hot_low with 480 uV at 0.5 V common mode. The other two common
modes miss as well, with 457 uV at 0.25 V and 458 uV at 0 V. Every other comparator row is met
there, with no sequence error.

We took the operating point and the noise contributions of the bench's noise copy (CLK at
VDDA/2) at this crossing and at the same process and temperature on 1.32 V. At 1.08 V and
0.5 V common mode only 0.58 V is left for the source-gate voltage of the input pair and the
source-drain voltage of the tail:

- The input pair (XMIP and XMIN, 4/0.25 um with two fingers, bulk on VDDA) needs 0.372 V at
  31 mV of overdrive, since its source sits 0.21 V below its bulk.
- That leaves 0.21 V across the tail PMOS (XMT, 0.5/1 um) against a saturation voltage of
  0.61 V. The tail is deep in triode and gives 6.4 uA, against 13.1 uA at 1.32 V and 12.0 uA
  at 0 V common mode on 1.08 V.
- Each input device then has 57 uS of transconductance instead of 94 uS, and the input-referred
  density at 100 MHz rises from 30 to 41 nV/sqrt(Hz). The longer integration (3.77 ns against
  2.36 ns at 0 V) does not make up for it.
- At 30 MHz the reset switches XMRFP and XMRFN give 49 % of the output noise and the input
  pair 51 %. The reset switches stand in for the integrating capacitors in this estimate, and
  their share grows as the pair's transconductance falls.

We ran the same comparator bench at fast_hot_low on modified copies of the netlist, in
folders of their own under ``build/crossed/diag``. None of them made a sequence error.

.. list-table::
   :header-rows: 1

   * - Change
     - Noise, worst (uV)
     - Energy (pJ)
     - Decision (ns)
   * - none
     - 479.5
     - 0.174
     - 4.69
   * - input pair bulk on its source
     - 475.4
     - 0.173
     - 4.32
   * - integrating capacitors 4.5 um square
     - 456.4
     - 0.189
     - 5.21
   * - input pair 5 um wide
     - 449.6
     - 0.181
     - 4.67
   * - input pair 5 um wide, integrating capacitors 4.5 um square
     - 428.4
     - 0.196
     - 5.18
   * - input pair 5 um wide, tail 1/1 um
     - 418.1
     - 0.190
     - 3.30

The 5 um input pair alone meets the row at this crossing by 0.4 uV, which is no margin. The
wider tail gives the most margin, because it gets its current back at 0.21 V, but at fast_hot
the same netlist gives 0.3015 pJ a decision (414 uV of noise), which misses comparator_energy.
We therefore propose the 5 um input pair with 4.5 um integrating capacitors (428 uV here, 5 %
of margin). Its energy at fast_hot has not been run yet and must be checked before the change
is taken, together with a tail between 0.5 and 1 um wide if the capacitors cost too much.
