Crossed corners
===============

The sign-off corners of clearshuffle-sar pair slow devices with a cold, low supply and fast
devices with a hot, high supply. We ran the shortest bench of each block once at eight
crossings that pair process, supply, temperature and passives the other ways round:

- slow_hot_low: ss, 1.08 V, 70 C, resistors, capacitors and HBT at wcs
- slow_cold_high: ss, 1.32 V, 0 C, wcs
- fast_hot_low: ff, 1.08 V, 70 C, bcs
- fast_cold_high: ff, 1.32 V, 0 C, bcs
- sf_cold_low and fs_cold_low: sf or fs, 1.08 V, 0 C, typical passives
- slow_devices_fast_passives: ss, 1.2 V, 27 C, bcs
- fast_devices_slow_passives: ff, 1.2 V, 27 C, wcs

The reference is 1.0 V at every crossing. In the kit's corner library sf is slow NMOS with
fast PMOS, and fs the reverse. No mismatch was run, so the comparator offset rows are not
covered here.

Running
-------

``make crossed`` runs ``crossed/run.sh``, which runs the bootstrap, settling, droop, cdac and
comparator benches once at each crossing, and then the split supply (see below). It keeps three
runs going at a time (``CROSSED_JOBS`` sets another number), each in a folder of its own::

    signoff sim crossed/crossed.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossed/BENCH/CROSSING

``crossed/crossed.toml`` includes ``signoff/clearshuffle.toml`` and adds the crossings as
corners, so every row keeps its limit and is judged at the crossing named, the settling and
droop rows too, which the sign-off holds at one corner each. The script gathers the judged
rows in ``build/crossed/values.csv``, records the commit and the state of the working tree in
``build/crossed/state.txt``, and exits non-zero when a run fails, a row is missed or a run
leaves no judged row. A first argument of ``crossings`` or ``split`` runs that set alone, and
benches named after it are run alone (``crossed/run.sh crossings comparator``).

Results
-------

Every figure below comes from ``make crossed`` on commit 3af5b22: the bootstrap, settling,
droop and cdac runs from a working tree whose circuits and decks equal that commit, and the
comparator runs again from the commit itself, once its noise bias had been mended (see
below). The later commit cf1f149 changes nothing that these runs simulate. The leaf cells are
the xschem schematics, and cdac_side is its drawn layout,
extracted with capacitance only, although ``signoff sim`` labels the rows "schematic". The
comparator noise is a .noise estimate, the worst of 0.5, 0.25 and 0 V common mode. The first
line gives each row's limit.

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
     - 0.0047
     - 0.073
     - 10.36
     - 55.5
     - 388
     - 6.08
     - 0.165
     - 0
   * - slow_cold_high
     - 1.17
     - 0.023
     - 1.43
     - 0.0065
     - 0.067
     - 9.23
     - 55.5
     - 336
     - 2.85
     - 0.252
     - 0
   * - fast_hot_low
     - 1.70
     - 0.237
     - 1.16
     - 0.0968
     - 0.385
     - 5.72
     - 55.5
     - 440
     - 3.06
     - 0.176
     - 0
   * - fast_cold_high
     - 1.13
     - 0.031
     - 1.42
     - 0.0287
     - 0.018
     - 5.01
     - 55.5
     - 378
     - 1.77
     - 0.259
     - 0
   * - sf_cold_low
     - 1.70
     - 0.024
     - 1.17
     - 0.0064
     - 0.013
     - 6.00
     - 55.5
     - 337
     - 4.28
     - 0.162
     - 0
   * - fs_cold_low
     - 1.55
     - 0.027
     - 1.18
     - 0.0067
     - 0.003
     - 7.71
     - 55.5
     - 360
     - 4.99
     - 0.159
     - 0
   * - slow_devices_fast_passives
     - 1.48
     - 0.025
     - 1.30
     - 0.0073
     - 0.076
     - 8.95
     - 55.5
     - 367
     - 3.69
     - 0.190
     - 0
   * - fast_devices_slow_passives
     - 1.32
     - 0.051
     - 1.29
     - 0.0274
     - 0.052
     - 5.71
     - 55.5
     - 384
     - 2.50
     - 0.227
     - 0

All 88 figures meet their rows. Six rows reach their worst value at a crossing rather than at
a sign-off corner, five of them with a hot die on a 1.08 V supply, a pairing that the sign-off
corners do not hold. The sign-off figure beside each is its worst at the three sign-off
corners in the sign-off run of commit cf1f149:

- switch on resistance, 1.92 kOhm at slow_hot_low, against 1.76 kOhm at slow_cold
- device voltage, 1.43 V at slow_cold_high, against 1.41 V at fast_hot
- comparator noise, 440.0 uV at fast_hot_low, against 439.6 uV at fast_hot
- D8 settling, 10.4 ns at slow_hot_low, against 9.3 ns at slow_cold
- settling error, 0.097 LSB at fast_hot_low, against 0.0039 LSB at slow_cold, the only
  corner where the sign-off runs it
- hold droop, 0.385 LSB at fast_hot_low, against 0.379 LSB at fast_hot

What failed
-----------

The first run, on the circuit before this change (4 um input pair, 0.5/1 um tail, the
hand-written array), missed comparator_noise at fast_hot_low with 479.5 uV. At 1.08 V and
0.5 V common mode the input pair takes most of the headroom and leaves the tail PMOS 0.21 V,
deep in triode, with half its current, so the pair's transconductance falls from 94 to 57 uS.
The input pair is now 5 um wide and the tail 0.5/0.5 um, which gives the pair its current back
at low supply. ``signoff/comparator_low_supply.toml`` keeps slow_hot_low and fast_hot_low as
corners of the comparator bench with the noise and sequence rows, and CI runs it.

The same change then read 3682 uV at fs_cold_low, at 0 V common mode. The bench's noise copy
had lost its bias there: the reset driver's fast NMOS pulled rst to 0.6 V at CLK = VDDA/2, so
the reset switches no longer sank the tail current and the input pair sat in triode. The
decisions were right. The noise copy's CLK is now set where the tail driver has turned on, and
the bench stops if rst is not still high there. The figures above are from that bench.

Split supply
------------

VDDA and VDDD are one supply brought in on separate pins, and may differ by at most 50 mV.
Every block bench ties them, although the comparator's clock buffer and the switches' track
buffers are kit cells on VDDD that drive gates on VDDA. We therefore run the comparator and
sampling-network benches with VDDD 50 mV above and 50 mV below VDDA at the two sign-off
extremes, with VDDA, process, temperature and passives as there:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDDA (V)
     - VDDD (V)
     - Temperature (C)
     - Passives
   * - slow_cold_vddd_high
     - ss
     - 1.08
     - 1.13
     - 0
     - wcs
   * - slow_cold_vddd_low
     - ss
     - 1.08
     - 1.03
     - 0
     - wcs
   * - fast_hot_vddd_high
     - ff
     - 1.32
     - 1.37
     - 70
     - bcs
   * - fast_hot_vddd_low
     - ff
     - 1.32
     - 1.27
     - 70
     - bcs

The benches take VDDD as ``{vdd+vddd_offset}`` and set ``.param vddd_offset=0`` themselves.
The split corners in ``crossed/crossed.toml`` pass ``vddd_offset`` as a corner parameter of
+0.05 or -0.05. Note that the deck's default is overridden only because signoff writes the
corner's parameters a second time after the deck (ngspice keeps the last ``.param`` of a
name), which its manual does not promise. The split set therefore starts with
``crossed/supply_check.sp``, a deck that prints the VDDD it took, at the four split corners
and at slow_cold and fast_hot, and stops unless VDDD - VDDA reads +50, -50 and 0 mV as
expected.

``make crossed-split`` runs the split set alone, and ``crossed/run.sh split comparator``
reruns the comparator at its six corners after a change to the comparator. The runs go to
``build/crossed/split/BENCH/CORNER``, with the summary in ``build/crossed/split/values.csv``.
The split set runs slow_cold and fast_hot with VDDD tied as well, so that the effect of the
split is read in one table from one commit.

Split-supply figures
~~~~~~~~~~~~~~~~~~~~

Every figure below comes from ``CROSSED_JOBS=2 crossed/run.sh split`` on commit 670950c, with
a clean tree for everything that was simulated. The bootstrap and comparator benches simulate
the xschem schematics. The settling and droop benches hold the sampling network with
cdac_side as its drawn layout, extracted with capacitance only, although ``signoff sim``
labels every row "schematic". The switch energy is the VDDA energy of the bootstrap bench's
switch over one 4 us frame, tracking included, and has no row. The supply check of the same
run read VDDD - VDDA of exactly +50 and -50 mV at the split corners and 0 mV at their twins.

.. list-table::
   :header-rows: 1
   :stub-columns: 1

   * - Corner
     - Ron (kOhm)
     - Leakage (nA)
     - Device voltage (V)
     - Switch energy (pJ)
     - Settling (LSB)
     - Droop (LSB)
     - Noise (uV)
     - Decision (ns)
     - Energy (pJ)
     - Sequence errors
   * - limit
     - 2
     - 0.3
     - 1.5
     - none
     - 0.5
     - 0.5
     - 450
     - 100
     - 0.3
     - 0
   * - slow_cold, tied
     - 1.763
     - 0.0226
     - 1.196
     - 0.0536
     - 0.0040
     - 0.0676
     - 324.6
     - 6.918
     - 0.1598
     - 0
   * - slow_cold_vddd_high
     - 1.764
     - 0.0226
     - 1.195
     - 0.0538
     - 0.0044
     - 0.0676
     - 324.8
     - 6.917
     - 0.1600
     - 0
   * - slow_cold_vddd_low
     - 1.762
     - 0.0226
     - 1.193
     - 0.0536
     - 0.0041
     - 0.0677
     - 324.3
     - 6.919
     - 0.1595
     - 0
   * - fast_hot, tied
     - 1.304
     - 0.2373
     - 1.409
     - 0.1777
     - 0.1346
     - 0.3787
     - 439.6
     - 1.877
     - 0.2790
     - 0
   * - fast_hot_vddd_high
     - 1.304
     - 0.2373
     - 1.412
     - 0.1746
     - 0.1374
     - 0.3786
     - 438.9
     - 1.880
     - 0.2787
     - 0
   * - fast_hot_vddd_low
     - 1.304
     - 0.2373
     - 1.405
     - 0.1858
     - 0.1357
     - 0.3787
     - 440.4
     - 1.876
     - 0.2799
     - 0

All 36 row figures at the split corners meet their rows, and so do the 18 of the tied twins.
A 50 mV split moves no row figure by more than 0.6 % of its limit against its tied twin. The
largest changes are:

- settling error at fast_hot, 0.137 LSB with VDDD high against 0.135 LSB tied (0.003 LSB)
- comparator energy at fast_hot, 0.2799 pJ with VDDD low against 0.2790 pJ tied, 93 % of the
  row
- comparator noise at fast_hot, 440.4 uV with VDDD low against 439.6 uV tied, 97.9 % of the
  row, the least margin of the set
- switch energy at fast_hot, 0.186 pJ a frame with VDDD low against 0.178 pJ tied (4.5 %)

The comparator resized for the noise of both stages (commit e972481 of branch
comparator-resize, the same circuit as the one signed off now) was run through the same
split with ``CROSSED_JOBS=1 crossed/run.sh split comparator``. Its noise counts both stages.
It read 277.2, 277.1 and 277.3 uV, 32.37 ns and 0.107 pJ at slow_cold tied, with VDDD high
and with VDDD low, and 392.8, 392.6 and 393.3 uV, 9.56 ns and 0.189 pJ at fast_hot, with no
sequence error, so a 50 mV split moved none of its figures by more than 0.2 %. The
comparator bench now also paces the reset phase, and with that it gives the same tied
figures (277.2 uV and 32.37 ns at slow_cold, 392.8 uV at fast_hot, in a ``signoff sim`` of
the commit that landed the resizing).

Note that the comparator bench's noise copy takes CLK from an ideal source at its bias point,
so VDDD reaches the noise estimate only through the load buffers on its outputs. The bench
stimuli still swing to VDDA where they feed a VDDD buffer. That sets the buffer's own input
level and VDDD current, which no row reads.
