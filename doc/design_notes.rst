Design notes
============

Each entry is a failure met while building the converter, with its cause and the fix.

Co-simulation
-------------

- **The co-simulated logic library did not compile.** The shim that ``ngspice vlnggen``
  builds around Verilator masks each output bit with a 32-bit ``int``, so an 88-bit output
  vector fails to compile and a 64-bit one would lose its upper half. The shell now has
  one 7-bit input vector and four 22-bit output words, named so that Verilator keeps
  their order. The Makefile checks the order in ``outputs.h`` against the one that
  ``spice/clearshuffle_macro.spice`` assumes.
- **XSPICE halves the time step of the whole circuit.** With any XSPICE device in the
  deck, ngspice forces ``trtol`` to 1 for the analog part as well. The decks set
  ``xtrtol`` instead. See the run-time notes below for what was measured.

- **A fresh clone failed to netlist the bootstrap switch.** xschem exited with status 10
  because the kit's xschemrc sources a file under ``$PDK``, which is set to another kit
  on these machines, and because the switch symbol declared VIN and VOUT as inout
  against the schematic's input and output pins. The Makefile now runs xschem with
  ``PDK=ihp-sg13g2`` and the symbol's pin directions match.
- **The logic sees the CLK edge up to 5 ns late.** The CLK pin feeds only the logic's
  receiver bridge, which reads it at analog time points, and nothing analog limits the
  first step after a clock edge. In the function run the sampling switches opened
  5.35 ns after the source's edge in most frames and 1.85 ns after it in two. The line
  and sine fits take a constant delay, and the 3.5 ns difference moves a sine sample by
  at most 0.45 LSB. We have not mended it, because a load on the pin that bounds the step
  would add time points at every clock edge, the idle ones of the ECG run too.
- **The operating point at t = 0 does not converge.** Every whole-circuit deck and the
  bootstrap and settling decks fall back to a transient operating point, which signoff
  notes. The supplies start at 0 V while the logic's bridge outputs start high. The
  decks ramp the supplies and reset the logic before any figure is taken, so the
  fallback leaves no latch undefined at the first frame, but the cause is not removed.

Run time
--------

- **A 16-frame whole-circuit run took 12 minutes.** A first run took 138 s for 12 us of
  simulated time, and almost all of it was device evaluation of about 500 PSP
  transistors, with 15 ms per time point. Three changes brought a 16-frame ramp to about
  6 minutes with ``trtol`` still forced to 1: ``reltol`` of 1e-3, one kit inverter instead
  of a buffer between each logic output and its load (the logic drives those outputs
  active low), and a clock pin driven by a digital oscillator through a 1 ns ramp, which
  cuts the analog time points of an idle cycle from 28 to 9.
- **Setting ``xtrtol`` to 7 halved the run again.** A 16-frame ramp went from 6.2 to
  2.7 minutes. The held top-plate voltages at every decision of the first two frames
  agreed within 0.04 mV with the run at ``trtol`` 1, and a 32-frame run at ``reltol``
  1e-4 gave the same codes as at 1e-3 but for two frames that moved by one and two
  codes on a marginal comparator.
- **The ECG bench took 11.9 minutes with three ECG frames.** About 88 % of its time points
  fall in the 2,000-cycle idle stretches, at about nine points a clock cycle, because
  every clock edge is an XSPICE event and ngspice cuts the step to a tenth after each
  one. An idle cycle also costs several times more with the real bootstrap switches than
  with a plain transmission gate in their place, which we have not explained yet. The
  bench now converts two ECG frames after the four at 250 kS/s, which still gives one
  whole ECG period for the power figure and six codes for the fit.
- **The step guard took the function and ECG runs past 10 minutes.** Alone on one
  thread, the 32-frame function run took 13.4 minutes (36,566 time points) and the ECG
  run 12.5 minutes (41,751 points). About a third of the function run's points fall
  while the guard holds the step, about 36 for each decision. The function bench now
  converts 8 ramp and 16 sine frames, since the ramp bench converts 16 ramp levels at
  every corner, and took 8.9 minutes (27,508 points). The ECG run is not shortened.
  Its decisions cost little, and 82 % of its points fall in the idle cycles at about
  8.5 points a cycle, one breakpoint at each clock edge and the doubling steps after
  it, so it stays above 10 minutes and inside our limit of 15 minutes a run.
- **The ECG run passed 15 minutes on the extracted array.** With the drawn array and
  the guard's second window it ran out of signoff's 15 minutes with other runs beside
  it (13.6 minutes before the second window). It now converts one ECG frame instead of
  two and stops at 519.5 us. The power is averaged from the start of the last
  250 kS/s frame to the start of the ECG frame, which the logic spaces 500 us apart, so
  the window holds one conversion and one whole ECG idle stretch, as any ECG period
  does. The code error is still fitted over all five frames.
- **CI took 40 min 48 s with the model, agreement, logic and flow benches.** The first
  clean-clone run of every configuration passed, but its spec phase took 31.5 minutes
  and its faults 7.3. Three causes: the machine's throughput, which grows up to about
  twelve simulations at once (a ramp took 5.5 minutes three at a time, 7.7 minutes five
  at a time and 10.9 minutes in CI), the function runs at slow_cold and fast_hot, whose
  row came last in the configuration and so started after 19.5 minutes, and signoff's
  even split of the jobs among faults, which left the model fault 2 cores for its nine
  model runs. The mismatch samples of the comparator now run its trip-point search
  alone (77 s instead of about 2.5 minutes, the same offsets to 1e-6 mV), the function
  extremes run in ``signoff/function_corners.toml`` side by side with the converter's
  own configuration, every configuration takes ten jobs, the typical comparator rows of
  the low-supply configuration are left to the converter's configuration, and a model
  run for a mismatch sample reads its CDAC at ``reltol`` 1e-3 and skips the ECG record.
  Looser tolerances for the whole-circuit runs were tried and dropped: ``reltol`` 2e-3
  saved 19 % but flipped two decisions of the ramp, and ``vntol`` 1e-5 or ``abstol``
  1e-10 saved nothing. The next clean-clone run (commit ce17f01) took 36 min 15 s. Its
  faults took 2.9 minutes instead of 7.3, but its spec phase still took 31.5 minutes,
  because ten jobs a configuration slowed every run as much as they added (a ramp took
  15.3 minutes, the function run at tt 22.3). A third run, of a19289f with the same
  benches, took 34 min 25 s, and a fourth, of 8af199e, 29 min 50 s with the same figures.
  The time swings with the machine's load, so the item stays open in ``signoff/pending``.
  Each whole-circuit run spends most of its time evaluating about 500 PSP transistors,
  so the next saving has to come from fewer or shorter runs, not from the simulator.
- **Trapezoidal integration failed in the mismatch samples.** The whole-circuit runs spend
  81 % of their time loading the devices' matrix, at 3.3 Newton iterations a time point,
  and gear rejects one time point in five. On 12 us of the ramp at tt, ``method=trap``
  needed 8,624 iterations against 14,346 for gear. The whole ramp with trap gave no wrong
  decision at any of the three corners, the same codes at slow_cold and fast_hot and one
  code of sixteen one LSB higher at tt, and the function runs at the three corners gave
  no wrong decision either. Two things ruled it out. Mismatch samples 5 and 3 of the ramp
  stopped with "timestep too small" while the comparator evaluated D0 (at 6.503 and
  26.503 us), the second with ``rshunt`` set to 1e12 as well, and the power run read 14 %
  less VDDA power than at ``reltol`` 1e-4. At 1e-4 both methods agree (0.522 and 0.543 uW
  from VDDA and VREF with gear, 0.520 and 0.547 uW with trap), and gear at 1e-3 reads
  0.516 and 0.532 uW, 1.6 % below. Every whole-circuit deck keeps gear (``signoff sim``
  runs at tt, slow_cold and fast_hot on a copy of commit 11ef64b with the decks changed).
- **CI took 36 min 16 s and 246 CPU minutes with the logic's power and the model at
  speed.** The converter's checks took 29.8 minutes and its faults 3.6. Three things grew.
  The model's INL records run slower, 4.7 s instead of 3.0 s for one record of 272,000
  frames: 0.8 s comes from the gated clocks of the logic, which Verilator evaluates as
  clocks of their own, and 0.9 s from the input slope that the model now carries. Every
  block characterisation runs the new sampling deck, sixteen times in the configuration and
  nine more in the model fault. And the long runs that come late in the configuration's
  list (the agreement at three corners, the flow, the model with INL) start only when the
  eight ramps end after about 15 minutes, so they end after 28 minutes, and the cdac runs
  after them. The measurement tests now run side by side with the configurations instead
  of before them, which saves 1.6 minutes. The next clean-clone run (commit a08e0bd) gave
  the same figures but took 48 min 47 s and 329 CPU minutes, because every run was about
  30 % slower on the same machine, and the function run at tt took 27.4 of signoff's 30
  minutes for it. The whole-circuit benches now have 45 minutes, and the item stays open
  in ``signoff/pending``.
- **Shorter block benches left CI at 38 minutes.** A clean-clone run of 70a98d3 took
  38 min 54 s and 272 CPU minutes, and its per-run times show where the time goes: the
  eight ramps take 15 minutes each at about twelve runs at a time, the function runs 21,
  the agreement and model runs with INL 13 to 14 each after them, and the faults 3.9 at
  the end. Summed over runs and divided by the twelve that the machine serves at once,
  that work comes to 36 minutes, and the 16 whole-circuit runs and the three model runs
  with INL make 70 % of it. The comparator decks stepped at most 0.5 ns through 40 us
  of mostly idle clock, although their pacing source already bounds the step while a
  decision is pending, and the array and cdac decks stepped at most 50 ps because D8
  settling was read at the last time point outside the band. The comparator decks now
  step up to 5 ns (the same decision time, energy and noise, and offsets within 5 uV, in
  40 % less time), and the array and cdac decks interpolate the band crossing at a
  200 ps ceiling (7.04 ns against 7.08 ns at 50 ps, in a third of the time). The model's
  comparator deck at a 5 ns ceiling stopped mismatch sample 3 at tt with "timestep too
  small" at its clock buffer, so it keeps 1 ns. The next clean-clone run (2fe349d, with
  that failure) took 38 min 6 s and 267 CPU minutes, 2 % less. Tried and dropped: the
  KLU solver (a ramp took 34 % longer), ``xtrtol`` 14 (a quarter fewer iterations, but
  the held top-plate differences at the decisions moved by 4 mV and two decisions
  flipped), and a cached array total in the model (more instructions under Verilator's
  scheduling, not fewer). The whole-circuit and INL runs alone come to about 25 minutes
  of that work, so every other bench, the block runs of 25 model characterisations, the
  build and the faults would have to fit in the other 5. The clean-clone runs of 26a3895
  and 338d636 took 23 min 21 s and 23 min 57 s (155 and 162 CPU minutes) on a day when a
  single ramp took about 40 % less time than before, so the item left ``signoff/pending``
  by its own rule of two consecutive runs inside 30 minutes, with no less work in a run.
  The clean-clone run of 694161c took 35 min 30 s and 238 CPU minutes with the same work
  (the ramp at tt took 23,795 time points against 23,802 on db6dee5), because its eight
  ramps took 11 to 13 minutes each side by side, so the item is open again.
- **The resized comparator lengthened the whole-circuit runs by a third to a half.** Its
  first stage now integrates for about 10 ns before the latch fires, against about 3 ns
  before, and the step guard held the step near 100 ps for all of it. The ramp at tt
  took 28,755 time points against 19,796, and the function run at tt 42,758 against
  31,731. The guard's first window now opens only once a first-stage output has risen to
  8 % of VDDA, a third of the way to the latch's threshold, because the integration
  before that is smooth. The ramp at tt then took 23,915 points with the same sixteen
  codes and no wrong decision (``signoff sim`` runs of that branch). That window came to
  the main line with the resized comparator. With eight runs side by side, the ramp then
  took 237 s at tt and 208 s at fast_hot against 190 s and 181 s with the comparator
  before, and opening the window at 12 or 16 % of VDDA gave the same codes and saved
  under 8 %.
- **The drawn switch costs the whole-circuit runs little.** Side by side on the same
  machine, the function run at tt took 9 min 0 s on the switch's schematic and 9 min 8 s
  on its extraction (31,279 and 31,731 time points), with 73 extracted capacitors in each
  switch against the schematic's two wire estimates.
- **The drawn switch raised a device voltage above its row.** With the extraction in the
  converter's configuration, the bootstrap bench read 1.599 V across a device at fast_hot
  against the 1.5 V row, and 1.369 V at slow_cold, where the schematic gives 1.41 and
  1.20 V (``make crossed-split`` of 1db5967). The on resistance and the leakage did not
  move. The extraction's coupling raises some pair of nodes by about 0.18 V, which we have
  not yet traced, so the converter's benches keep the switch's schematic. In the same
  configuration hold_droop read 0.600 LSB at fast_hot against 0.380 LSB on the schematic
  (clean-clone ``.ci/run`` of 75a4ac1 against that of d585a8e, both with the resized
  comparator). The planted fault_circuit, which patches the
  switch's schematic, changed nothing that the extraction simulates. The extraction must be
  understood before the converter uses it.

Bootstrap switch
----------------

- **The cascode pull-down saw 1.64 V when hold began with VIN at 1.05 V.** Its source
  falls to VDDA - Vth while the gate still sits at VIN + VDDA. The boot capacitor's
  bottom plate is now pulled to VSS first, while the pass device is still on, so the
  gate drops to about VDDA before the cascode path turns on about 0.4 ns later. The
  cascode now peaks at 1.0 V.
- **A delayed internal phase dipped to -0.3 V at fast_hot**, putting 1.63 V across the
  pass-off device. Coupling from the long-channel delay device and the NOR's PMOS caused
  it. A 1/1 um PMOS capacitor on that node and 1 um NOR pull-ups hold the dip to -0.09 V.
- **With the switch bulk on VSS its gate-to-bulk voltage reached VIN + VDDA.** The bulk
  of the sampling devices now follows the boot capacitor's bottom plate, at VIN while
  tracking and VSS in hold. Those devices need an isolated p-well in the layout.

CDAC
----

- **The top plate undershoots by about 0.2 V for 1 ns at the D8 step.** The bottom plates
  that stay at VREF are pulled down through the array and recover through the weaker
  driver PMOS. It is harmless because the comparator is in reset while the CDAC
  switches, and a top plate near 0 V dips to about -0.2 V, short of forward-biasing a
  switch junction.

Comparator
----------

- **The first StrongARM decided wrongly in the converter at low common mode.** Its own
  bench passed, but in the whole circuit it decided 3 to 38 mV inputs wrongly once the
  top-plate common mode fell below about 0.13 V, and the error depended on the previous
  decision. At 0 V common mode the tail sits near the input pair's threshold, so the
  pair's drains can only rise to about that voltage and the latch regenerates after the
  pair has left saturation. The offset search of the block bench moved the input slowly,
  so consecutive decisions saw nearly the same input and the memory never showed.
  The comparator is now a double-tail design whose second stage sees the full swing of
  the first stage's drains at any input common mode, and its bench runs a SAR-like
  sequence (±50 mV, then ±2 to ±0.5 mV of the other sign) on floating plates at common
  modes from 0.5 V to -4 mV.
- **The double-tail latch fired at the clock edge.** With the second stage's PMOS gated
  by the first stage's drains, the latch decided on its own mismatch unless the PMOS
  was much stronger than its tail, and offsets under mismatch reached 26 to 70 mV.
  Making the PMOS stronger moved the trip point to where the input pair is in triode at
  0 V common mode. NMOS second-stage inputs gated by the drains stay off until the
  drains pass the NMOS threshold, and the first-stage gain at the decision is now 5 to
  12 at every corner and common mode.
- **Crowbar current in the second stage cost 0.46 pJ at fast_hot.** The second stage
  conducted through its precharge devices while the first stage's drains were still
  discharging. A weak precharge PMOS (0.3/1 um) limits it.
- **The converter's decks flipped the latch numerically.** The 16-point ramp on the
  whole circuit left 2.66 LSB of code error at tt, 37.2 LSB at slow_cold and 84.6 LSB in
  mismatch sample 1, with wrong decisions of 0.4 to 5 mV at 0.007 to 0.02 V common mode,
  while a behavioural comparator in the same converter (a diagnostic run outside the
  project) gave 0.42 LSB. The comparator itself was not at fault. ngspice bounds the
  step by the charge error of each capacitor, and with the default ``chgtol`` of 1e-14 C
  that bound is several volts on the latch's femtofarad nodes, so nothing limits the
  step while the latch regenerates. Once a gear step is longer than about 1.5
  regeneration time constants, the growing mode comes out with the opposite sign and
  the latch resolves the wrong way in one step. The same coarse steps stopped ngspice
  with "timestep too small" in mismatch sample 5 of the ramp and at 1018 us of the ECG
  run.
  A global ``chgtol`` of 1e-16 or a ``reltol`` of 1e-4 removed the wrong decisions but
  took two to three times the run time. The whole-circuit decks now share a step guard
  in ``benches/harness.spice``: a behavioural source on a node of its own that senses
  the comparator clock and both regeneration nodes, loads none of them, and holds the
  step near 100 ps with a 1 GHz sine only while the comparator evaluates and has not
  decided. It costs about 1.5 times the time points of an unguarded run. Every
  whole-circuit post script now compares each decision with the sign of the held
  top-plate difference at the comparator clock's rise and prints ``wrong_decisions``,
  the count that disagrees by more than 0.5 mV, which own rows hold at 0. With the
  guard the ramp gives 0.497 LSB at tt, 0.511 LSB at slow_cold and 0.004 LSB at
  fast_hot, the function bench 0.534 LSB, and no run has a wrong decision. With the
  guard the ECG run and every mismatch sample reach their end. We have not traced the
  two stops further than the unbounded step.
- **A guard that waits for the latch to move was not enough.** Starting the guard only
  once the lower regeneration node had fallen 5 mV or 20 mV below VDDA saved 21 % of
  the time points, but left three wrong decisions of 2.6 to 4.9 mV in the tt ramp and,
  at slow_cold with 5 mV, one of 170 mV (82 LSB of code error). The long steps of the
  first stage's integration already corrupt the decision, so the guard covers the whole
  evaluation until the latch has decided.
- **The coarse steps also inflated the 250 kS/s power.** Without the guard the
  power_ppg deck gave 1.74 uW (1.44 uW from VDDA) with seven wrong decisions. The
  latch then sat undecided for 989 ns in all over its 50 decisions, against 125 ns with
  the guard, and drew 28 pC from VDDA while the comparator clock was high, against
  6.4 pC. With the guard the same deck gives 0.79 uW.
- **A decided latch flipped in a long step after the guard released it.** The function
  run at slow_cold (extracted array, 5 um input pair) read two MSB decisions of
  +-371 mV wrong, which gave 191 LSB of code error. The latch had decided the right way
  within 3 ns. Once the leading first-stage output reached VDDA, the tail node rose and
  the lagging output began to rise through the second stage's NMOS threshold, which
  pulled that side's source node down. ngspice took this in 2.5 ns steps, and one of them
  came out with the latch in the other state. The circuit cannot do that, because the
  losing side's NMOS has its gate at 0 V. The guard now also holds the step while the
  lagging output lies between 0.15 and 0.6 VDDA and the leading one is above 0.75 VDDA.
  Holding it until both outputs had passed 0.75 VDDA fixed the decision too, but took
  2.1 times the points of the first 17 us of the run, because at high common mode the
  outputs stay low for most of the evaluation. The narrow window took 1.2 times. As a
  voltage source, the wider guard stopped the run with "timestep too small" at 74.6 us,
  because its node jumped where a window closed at a nonzero phase of the sine. It now
  drives a current into 1 pF and 1 kOhm. The same run then gave 0.679 LSB with no wrong
  decision, and a guard at 250 MHz in the second window gave the same. In the next
  sign-off run mismatch sample 2 of the ramp still stopped with "timestep too small" at
  53.8 us, during a decision. A hard window switches the guard's current between Newton
  iterations when a sensed node sits at its threshold, and no step is then small enough
  to converge. The windows now open and close on ramps (uramp), and the sample runs to
  its end with 0.511 LSB.
- **Mismatch samples decide against the held difference by up to 4 mV.** In the five
  mismatch samples of the ramp, 6 to 24 decisions disagree with the held top-plate
  difference by 0.54 to 4.0 mV, and in each sample they all have one sign, which is the
  comparator's offset moving the threshold and not the simulator. The post scripts
  therefore also fit one threshold to each run and print ``unexplained_decisions``, the
  decisions that it does not explain within 0.5 mV, which an own row holds at 0 in the
  mismatch samples. Each sample's decisions are separated by one threshold between
  -3.40 and +4.18 mV.
- **The latch stuck at its balanced point in simulation.** With gear steps much longer
  than the regeneration time, a latch near its trip point stayed balanced and corrupted
  the offset search. A 1 GHz sine on a dummy node holds the step near 30 ps while the
  comparator clock is high and the latch is undecided, and the search starts 0.1 mV off
  zero. The first pacing held the step for a fixed 20 ns after each clock rise and took
  7.2 minutes a run at fast_hot. Windowing it on the undecided latch, as in the
  converter's decks, took 3.9 minutes and changed no figure by more than 0.2 % (decision
  2.913 against 2.919 ns, noise 419.68 against 419.66 uV). The windowed source first
  drove the node as a voltage, whose jump when the window opened stopped ngspice with
  "timestep too small" at 375 ns. It now drives a current into 1 pF and 1 kOhm.
- **The comparator's noise estimate missed its row by 0.3 %.** The .noise estimate was
  451.4 uV at fast_hot and 0 V common mode, against 450 uV. In the estimate the input
  pair gives about two thirds of the noise power and the reset switches, which stand in
  for the integrating capacitors at the DC point, the other third. Five changes at
  fast_hot, each one bench run:

  ======================================  ==========  ===========  =========
  Change                                  Noise (uV)  Energy (pJ)  tint (ns)
  ======================================  ==========  ===========  =========
  none (input pair 4 um, CF 4 um square)  451.4       0.276        1.73
  tail 0.5/2 um instead of 0.5/1 um       459.6       0.289        3.05
  CF 4.5 um square                        431.9       0.299        1.91
  input pair 6 um                         396.0       0.297        1.79
  input pair 8 um                         363.1       0.318        1.85
  input pair 5 um                         419.7       0.287        1.76
  ======================================  ==========  ===========  =========

  Halving the tail current doubled the integration time but lowered the pair's
  transconductance, and the reset switches' share rose, so the estimate got worse. A
  wider pair raises its transconductance at the same current but adds drain capacitance
  that is charged to VDDA in every decision. The pair is now 5 um wide, which left 7 %
  on the noise row and 4 % on the energy row at fast_hot with the old tail and bias
  point. With the tail and the noise bias below, the sign-off run of commit cf1f149
  gives 439.6 uV and 0.279 pJ there, 2 % and 7 % inside the rows. A split of the VDDA charge at
  fast_hot (6 um pair, 0.25 V common mode) gave 126 fC a decision in stage 1, 36 fC in
  stage 2, 23 fC in the clock drivers and 20 fC in the SR latch. Stage 1 charges both
  integrating nodes to VDDA although the latch has decided near its NMOS threshold, so
  cutting the tail once the latch has decided would be the next saving.
  The crossed corners then found 479.5 uV (4 um pair) and 449.6 uV (5 um pair) at
  fast_hot_low, a hot die on a 1.08 V supply. There the input pair takes most of the
  headroom at 0.5 V common mode and leaves the tail PMOS (0.5/1 um) 0.21 V, deep in
  triode, with half its current. A tail of 0.5/0.5 um gives 429.2 uV at fast_hot_low
  and 429.7 uV and 0.279 pJ at fast_hot, against 423.8 uV and 0.286 pJ for 0.7/0.7 um
  and 414.4 uV and 0.294 pJ for 0.75/1 um. The tail is now 0.5/0.5 um, and
  signoff/comparator_low_supply.toml keeps the hot low-supply crossings as corners
  that CI runs.
- **The .noise bias point was not the integration phase.** One clock inverter drove the
  tail and the resets together, so a mid-level clock gave a fifth of the real tail
  current and large reset-switch noise. Two skewed clock drivers now give a DC point
  with the tail on and the resets still holding.
- **At fs, 1.08 V and 0 C the noise copy lost its bias.** With the 0.5/0.5 um tail the
  crossed corners gave 3682 uV at 0 V common mode at fs_cold_low. The fast NMOS of the
  reset driver pulled rst to 0.6 V at CLK = VDDA/2, so the reset switches no longer sank
  the doubled tail current, fp and fn sat near 0.8 V and the input pair was in triode.
  The decisions were right (no sequence error). The bench now sweeps the copy's CLK,
  sets it where the tail driver's output has fallen to a twentieth of the supply, and
  stops if rst is then below 0.9 of the supply. That point holds rst higher than
  VDDA/2 did, so the estimate rose at every corner: 439.6 uV at fast_hot (429.7 uV
  before), 440.0 uV at fast_hot_low and 359.6 uV at fs_cold_low.

- **Counted with its second stage, the comparator's noise missed its row and the model's
  SNDR.** The second stage's .noise estimate, 60 to 68 nV/sqrt(Hz) referred to fp/fn
  over a 0.46 to 1.16 ns window, is referred to the input through the first stage's gain
  at the instant the latch's inputs reach their threshold, read in the transient. That
  gain was only 2.7 to 7.9, so the total read 634.4 uV at tt, 489.4 uV at slow_cold and
  892.5 uV at fast_hot against 450 uV. The model had taken the first stage alone (439.6
  uV at fast_hot). With both stages it took 893.5 uV at 0 V common mode at fast_hot, and
  its SNDR there read 54.92 to 55.43 dB over the three mismatch samples against 56 dB
  (``signoff sim`` of the comparator bench at each corner and of the model bench at
  fast_hot, on the commit that brought the measurement). The comparator was resized for
  it (see Comparator resizing).
- **Clocked with both plates held at opposite full scale, the droop bench reads 0.579 LSB.**
  A droop bench that clocks the comparator through ten decisions in each ECG frame, with
  both plates held at opposite full scale (bottom plates at VREF) and the input stepped to
  the other full scale, reads 0.579 LSB at fast_hot against 0.5 (0.378 LSB with the
  comparator held in reset). Once the latch decides, the tail holds the first stage's
  drains at VDDA for the rest of the 125 ns high phase, and the input PMOS whose gate sits
  near 0 V conducts 0.70 nA of gate current at 1.32 V and 70 C, so its plate rises
  0.083 mV a decision. Only one gate sits near 0 V in that condition, which no conversion
  holds: after the first decisions both plates approach 0 V, both input devices see the
  same gate bias, and their gate currents cancel in the difference. The figure is not the
  droop of a conversion and does not miss the hold droop row.
- **ngspice dropped vectors between analyses.** Vectors made with ``let`` after a
  transient vanish once an ``op`` opens its own plot, a ``save`` before a transient holds
  for every later analysis, and plot numbers run across analysis types. The repaired
  comparator decks keep loop counters in ``set`` variables, run the transient last and
  read the second spectrum with ``setplot previous``.

Layout
------

- **The kit's MOS generator broke the rules at 0.15 um width.** It places the gate
  contact pad 0.16 um from the source and drain pads, which failed M1.b, M2.b, V1.b,
  M1.d and M2.d. The cdac_driver inverter is drawn by hand in the array script instead,
  with Activ widened at the contacts, the gate contact between the two devices, and IN
  and OUT on Metal2. Its Metal2 at the output via also runs 0.05 um further for M2.c1.
- **D1 and D0 came out 2 um wide.** The kit's cap_cmim generator clamps w and l to its
  2 um default minimum. The script passes a minimum of 1.14 um, the MIM.a rule.
- **The centre slot's Metal5 plates broke rule M5.e.** D1, D0 and the dummy capacitor were
  placed for the 0.21 um space of M5.b, but their plates are 2.76 um wide and face each
  other over 2.76 um, where M5.e asks 0.24 um. On a small test layout the kit's DRC deck
  reported M5.e between a wide and a narrow line but not between two wide plates, and
  signoff passed these.
  The three now stand 0.24 um apart and 0.335 um from the next slots' plates.
- **LVS found a pnp instead of 35 PMOS.** Magic's GDS reader takes an NWell under
  2.28 um tall as a pnp area. The drivers' well is now 2.45 um tall.
- **The top plate's straps loaded some units more than others.** TopMetal1 spines over
  two columns gave 1.57 to 2.50 fF of coupling from TOP to single bottom plates, and row
  straps that stopped at the end cells' pads left the outer columns low. With the short
  straps the ramp at tt gave 1.005 LSB, against 0.497 LSB on the schematic. TopMetal2
  spines with a TopVia2 on each row, and straps run to the plate edge, bring the
  coupling to 1.73 to 2.00 fF per unit and the ramp to 0.519 LSB. The two runs point to
  the straps but do not prove them the cause.
- **A TopMetal2 bus over the dummy ring added 5.6 fF to VSS.** The two spines now leave
  the array by a single exit.
- **The first comparator routing gave 10 to 20 mV of offset.** Every net had its own
  channel track in a fixed order, so fp ran beside the full-swing rst line and fn did not
  (3.3 fF against 0.1 fF, and 2.3 against 1.0 fF to the tail node). The two nets of each
  mirrored pair now share one track where they do not overlap, pairs that cross the axis
  take two tracks between supply shields, and the clock and tail nets run beside a
  supply. The offset on the extraction is now about -1 mV at every corner.
- **The first drawn comparator takes 0.57 pJ a decision.** Its extraction holds 253 fF of
  wiring against the 6 fF that the schematic estimates, because the Metal4 columns sit at
  the cell's edges and every channel runs the full width. On the decision bench of its
  own configuration it takes 8.6 ns and 0.57 pJ at tt, against 3.0 ns and 0.21 pJ on the
  schematic, so it would miss the converter's 0.3 pJ row. It stays in its own
  configuration until the columns sit beside their devices, and the converter's benches
  keep the schematic with its wire estimates. LVS matches the layout against a copy of the
  schematic without those estimates, because signoff refuses ideal elements.
- **The kit's isolbox has its isolated p-well first.** In diodes.lib the isolbox's
  terminals are the isolated p-well (isosub), the NWell ring and the substrate (bn), in
  that order, so an instance ties them to boot_bottom or casc, VDDA and VSS.
- **The wire estimates stopped the ramp's mismatch sample 1.** With estimated loads on
  every net between blocks and both isolboxes in the switch's schematic, sample 1 stopped
  at 30.257 us with "timestep too small" in the isolbox's inner p-well diode. Without the
  isolboxes it stopped at the same instant, now naming node vref, so the wire estimates
  are enough to cause it. We have not found the mechanism. The estimates and the
  isolboxes are kept off the main line until the run converges with them, and the switch
  rows, which held with both isolboxes at every corner, wait with them. signoff's LVS
  also reads no isolbox in a schematic, so the drawn wells are checked by DRC alone.
- **The stop of sample 1 was a Newton failure, and a shunt on every node ends it.** Rerun
  outside signoff, the sample stopped at the same instant every time, 7 ns after a clock
  fall, while the comparator's latch regenerated with both regeneration nodes falling
  together after the clock edge had kicked them to 1.5 V. The step was cut to 6e-20 s,
  so Newton failed at every step size, and ``itl4`` of 100 stopped it exactly as before.
  A 1 TOhm or a 100 TOhm shunt from every node to ground (``rshunt``), or 100 pF on VREF,
  each carried the run through. Because three unrelated changes all did, the shunt may
  only move the run off an unlucky trajectory, and a later change can stop another run in
  the same way. The whole-circuit benches set ``rshunt`` to 1e14, and
  the wire estimates are back. With them, the ramp at tt and its five mismatch samples ran
  to the end (``signoff sim`` of the commit that brought them back, 2b07422), with no wrong decision at tt, none in the
  samples that their comparator offsets leave unexplained, and code errors of 0.004 to
  0.931 LSB. The function run at tt on the drawn switch ran to the end as well. A shunt of 100 TOhm on each of about 650 nodes draws under 10 pA,
  against the 9 nW of the ECG mode.
- **The shunt did not end the stops, so the wire estimates are out again.** In the
  clean-clone ``.ci/run`` of 208b593, with the estimates and the shunt, every ramp ran to
  the end, but the function run at fast_hot stopped at 84.5 us with the same signature (a
  step of 6.25e-20 s, node vref). The estimates and the shunt are taken out until the
  mechanism is found.
- **The kit's Magic isolbox broke the rules and went unseen by its LVS deck.** Its nBuLay
  overlap was 0.365 um against the 0.62 um of nmosi.d, so the ring is widened inward to
  0.65 um, and it draws neither the diode recognition layer nor the isolbox text that the
  kit's LVS deck looks for, so the script writes both into a small cell and reads it back.
  Active inside an isolated well must lie 1.24 um within nBuLay (nmosi.b), which set the
  two wells' sizes.
- **The kit's MOS generator put gate contacts too close to the source and drain pads in the
  switch as well** (M2.b on every device, M1.b, V1.b and M1.d on the narrow ones). The
  switch's devices are generated without gate contacts and get their own 0.45 um above the
  diffusion.
- **An NWell 2.99 um or taller makes the kit's DRC deck derive nBuLay** and report NBL.b
  slivers. The switch's plain NWells are 2.75 um tall.
- **Magic's findlabel does nothing without a window**, so the first wiring of the switch
  missed every terminal. The script reads labels and pads from the saved cells instead.
- **The first drawn switch read 2.53 kOhm at slow_cold.** Its gate net carried 34 fF of
  wiring against the 3 fF estimate. With the boot capacitor's PMOS beside the isolated
  wells and the gate bridges short, the gate net holds 11.3 fF and the row reads
  1.86 kOhm, 7 % inside its 2 kOhm.

Logic
-----

- **The DEM pointer stayed at 0 for four frames after reset.** The pointer is the low
  five bits of an LFSR that steps once per frame, so a run of equal bits in the sequence
  keeps it at 0 (31 maps to 0) for several frames. The first default seed started such
  a run in frame 3. The default seed is now one whose first 48 frames repeat no pointer.
  Runs still occur later in the 32,767-frame sequence, in about one frame in 32.
- **Verilator's -Wall flagged unused bits.** The barrel shifter dropped the low half of
  a left-shifted doubled word, and the pointer used only five of the PRBS's fifteen
  bits. The shifter now selects a 31-bit slice of the doubled word and the PRBS's upper
  bits are named as unused. Every request and pointer gave the same units before and
  after, compared in Icarus. The co-simulation build and the lint now run without any
  -Wno flag.
- **The routed logic drew 38.1 uW at 250 kS/s and 34.9 uW at 2 kS/s.** That is stock
  report_power at typical on the activity of the routed netlist simulated at gate level
  in Icarus (27.2 and 24.2 uW with each flip-flop's default power group limited to the
  states that nothing else covers). Every flip-flop and a tree of buf_8 and buf_16 saw each
  4 MHz edge, also in the 1,984 idle cycles of an ECG frame. The logic now clocks each
  register group through a kit clock gate only in the cycles in which it loads, under one
  gate on CLK that opens for a reset, a pin sample or a frame, and an ECG frame timer
  counts turns of a four-stage ripple prescaler whose first stage alone is on CLK. The
  first build drew 13.39 and 5.10 uW. The three recorded attempts after it, each measured
  by the ``flow`` bench with ``signoff sim``:

  .. list-table::
     :header-rows: 1
     :widths: 60 20 20

     * - Change
       - 250 kS/s
       - 2 kS/s
     * - A clock tree only on gated clocks with more than 8 sinks, of buf_1 with no delay
         buffers or dummy loads, no port buffers, one pin sample a slot, the timer's upper
         bits gated
       - 10.08 uW
       - 2.64 uW
     * - The prescaler's count masked into the frame logic by kit AND cells, 30 %
         utilisation, then the first prescaler stage on CLK's falling edge
       - 9.34, then 9.20 uW
       - 1.69, then 1.52 uW
     * - The SAR register in four banks of at most 8 flip-flops, each behind its own gate
       - 8.757 uW
       - 1.519 uW

  A gate for each decision with a barrel shifter in select form gave 8.96 and 2.29 uW but
  took the detailed router 13 minutes, and a cheaper decode of the register inputs gave
  9.21 and 1.52 uW, so both were dropped. Both rows are missed and stay open in
  ``signoff/pending``. At 2 kS/s the prescaler alone takes 0.91 uW stock (0.43 uW in its
  first stage), the gate on CLK 0.13 uW and leakage 0.14 uW, so the stock figure cannot
  reach 1 uW with this timer (1.17 uW with the default groups limited).
- **OpenSTA's search for a generated clock's master never ended.** Each prescaler stage
  feeds itself through its inverter, so the SDC names every stage's master clock.
- **The flow's clock tree repair broke a generated clock on an inverter.** The flow clones
  inverters in a clock tree, so each prescaler stage's clock now leaves through a buffer
  and its inverter stays in the data path.
- **The timing-driven placer stopped on an assertion** with the clock gates and ripple
  clocks. Every path has about 9 ns of setup slack, so placement is no longer timed.
- **The comparator clock's port was an unconstrained endpoint.** The flow's report now
  refuses one, so the port has an output delay within 20 ns of CLK falling, like the
  controls.

Model
-----

- **Model codes missed the transistor ramp by 1 LSB in four frames.** The first model
  held the input exactly, but the sampling switch leaves a pedestal of -1.2 mV at 0 V
  input and -1.6 to -1.8 mV above 0.25 V, which is not linear in the input. The
  characterisation now tracks five input levels and the model adds the pedestal from
  that table, and 14 of the 16 codes then equal the transistors' (two differ by
  1 LSB, agreement bench at tt by ``signoff sim``, extracted array).
- **The sampling deck's track edges were 200 ns ramps.** TRACK_B fell back over 200 ns
  after each hold instead of in 0.2 ns, so each source stepped to its next level while
  the switch's logic sat at mid-rail. In fast_hot mismatch sample 3 with the resized
  comparator the deck stopped there with "timestep too small" on node vref. Each hold
  now ends in a 0.2 ns edge after 200 ns, and the held levels of that sample moved by up
  to 0.23 mV (the deck that signoff wrote, rerun alone before and after the fix).
- **Toggling every driver at three common modes took 207 s.** The CDAC deck instead walks
  both plates down from 1.0 V in the order of a conversion, one group at a time, and
  puts a known charge on each plate at five levels. The cap_cmim model is linear, so a
  group reads the same at every level (within 1e-4 in a three-level trial), and only the
  parasitic is taken against voltage.
- **Sigma INL is larger than the plan's estimate.** The plan expected 0.04 LSB shuffled
  and 0.13 LSB fixed. The model bench at the three corners (``signoff sim``) gives 0.12
  to 0.15 and 0.31 to 0.37 LSB, because the
  characterised array is not ideal before the 1 % mismatch is added. The extracted units
  rise from 64.05 fF (U0) to 64.33 fF (U30) with their wiring, D1 and D0 lie 2 % and
  5.7 % above their share of the units, and the pedestal bows the transfer. With noise
  and mismatch off the model still gives 0.145 LSB shuffled. The rows are met, but the
  ratio's margin is thin (0.38 to 0.42 against 0.5). The unit gradient and the small
  binary cells are the places to look first in the next layout.
- **The INL analysis stopped on a missing code.** The code-density analysis refused a
  histogram with an empty code, so the unshuffled runs of an array with a short unit
  gave no figure at all. A missing code is a DNL of -1 LSB and is now counted as such.
  Only an unreached end code stops the analysis.
- **A tie went to the wrong side.** With ``>`` the ideal model gave code 511 at 0 V input
  instead of 512. The comparator equation decides with ``>=``, so a tie goes to P and
  the ideal model gives exactly the ideal transfer.
- **The model held the wrong instant at speed.** It sampled the source 5 ns after the CLK
  edge with no track lag, while the transistors hold it about 5 ns before TRACK_B, which
  rises 5.35 ns after CLK. On the 250 kS/s sine near Nyquist its held level was 0.84 to
  1.56 LSB off and three of five codes differed by one. A block run of the sampling network
  (``model/sampling.sp``) now gives the sampling instant and the switch resistance at five
  input levels, the model holds the source at that instant, and every power_ppg code
  equals the transistors' (``signoff sim`` at tt).
- **The first at-speed comparison failed on the frames' timing.** The model put the
  sampling edge at CLK, 4.4 ns before the transistors' TRACK_B. The track delay is now read
  from the transistor record, and every frame must agree within 1 ns.
- **The sampling deck read "out of interval".** A control variable named ``source_p``
  overwrote the saved vector of the same name. It was renamed.

Measurements
------------

- **A dead or inverted converter passed the code-error rows.** The offset and gain fit had
  no bound on the gain, so constant codes fitted to 5.7e-13 LSB and an inverted record to
  0.43 LSB, and a stuck comparator's threshold could sit outside every held level and
  explain all its decisions. The line and sine fits now fail a gain outside 0.9 to 1.1 of
  512 codes per volt, the sine fit also fails codes that lag the input by more than
  3 degrees, which an inverted sine does by 180, and the threshold fit fails a threshold
  beyond 15 mV. Constant, inverted and half-gain records fail every post script in the
  tests.
- **The ECG code error was diluted by the PPG frames.** One fit through four PPG frames and
  the ECG frame gave the ECG frame a leverage of 0.31, so a 3 LSB error in it read about
  2.1 LSB. The ECG code is now judged against the fit of the PPG frames alone, whose own
  residual is printed as ``ppg_fit_error_lsb``.

Split supply
------------

- **The corner's VDDD could not reach a deck through the environment.** signoff sets
  ``SIGNOFF_<PARAMETER>`` for scripts and command benches only, and a deck's environment held
  none. ngspice also lower-cases ``$SIGNOFF_VDDD_OFFSET`` before it looks in the environment,
  so an upper-case variable gave "no such variable" even when set. The benches now take
  VDDD as ``{vdd+vddd_offset}`` with a default of 0 in the deck. That default is overridden by
  the split corners only because signoff repeats the corner's ``.param`` lines after the deck,
  and ngspice keeps the last one, so the split set first runs a deck that prints the VDDD it
  took at each split corner and its tied twin and stops on any difference.

Comparator resizing
-------------------

The comparator was resized for the noise of both stages. Its figures come from the
schematic in the comparator bench, unless a note names another bench.

- **Counted with both stages, the noise missed because the first stage's gain was low.**
  The 0.5/0.5 um tail ran the input pair out of weak inversion, so the first stage reached
  the latch's threshold with a gain of only 2.7 to 7.9. In weak inversion the gain at the
  decision approaches the drains' swing over n UT, and that swing is set by the latch's
  NMOS threshold (0.29 V at tt). The tail is now 0.15/1.5 um and gives each input device
  1.1 uA at tt, with a gm/I of 26 per volt. The gain at the decision is 7.8 to 9.1 at tt, 10.2 to 12.4 at slow_cold and 5.9
  to 6.6 at fast_hot, and the total noise reads 318.7 uV at tt, 277.2 uV at slow_cold
  and 392.8 uV at fast_hot. The slowest decision takes 32.4 ns, at slow_cold.
- **A slower first stage let the latch fire before its inputs reached the threshold.**
  With 2 um latch inputs and a 0.15/2 um tail the comparator bench stopped at 0.5 V common
  mode with "stage 2 decides before fp/fn reach the threshold". While fp and fn creep
  towards the threshold, the latch's subthreshold current already discharges op and on.
  The latch inputs are back at 1 um, and 7 fF MIM capacitors on op and on lengthen the
  latch's linear phase. In a reduced copy of the bench (its overdrive cycles and noise
  copies only) at fast_hot the stage 2 window grew from 0.31 to 1.1 ns with them, and the
  second stage's input-referred share fell from 267 to 155 uV, for 30 fJ a decision. In
  the same copy a 5 um square integrating capacitor made the latch fire early again at
  0.5 V common mode. Shorter latch inputs (2/0.3 um)
  raised the gain to 7.6 but shortened the window to 0.3 ns again, and longer ones
  (1/1 um) have a lower threshold, which dropped the gain to 4.9.
- **The reset switches set half of the first stage's noise estimate.** The noise copy
  sinks the pair's current in the reset switches, whose thermal noise power against the
  pair's is about 2 UT/V(fp) at that bias. With 0.15/2 um switches fp sat near 60 mV at
  fast_hot, so the switches gave as much noise as the pair. Switches of 0.15/3 um brought
  the reduced bench at fast_hot_low from 442 to 397 uV. A 0.3 um wide switch of the same
  resistance puts four times the gate area on rst and cost 49 fJ a decision at 0.3/4 um,
  and a 0.3/0.45 um thick-oxide switch gave 596 uV. Narrow devices are drawn with a
  contact pad at each end.
- **The clocked droop bench, with the plates held at opposite full scale, read above the
  row.** Once the latch had decided, the tail held the first stage's drains at VDDA for
  the rest of the 125 ns high phase, and the input pair's gate current charged the held
  plates. That condition is not a conversion's (see the note on the clocked droop bench
  above). A NOR of the latch's inverter outputs now drives doneb, which joins CLK in the
  tail and reset NAND gates. After the decision the tail is off, fp and fn are reset,
  and the tail node falls back to a threshold above the lower input, so the pair's
  channel is no longer inverted. The SR latch holds the decision as before. On the
  clocked bench hold_droop reads 0.381 LSB at fast_hot (0.579 LSB before). The drains
  now stop near the latch's threshold instead of VDDA, and the energy fell to 0.134 pJ
  at tt and 0.189 pJ at fast_hot (0.198 and 0.279 pJ before).
- **The drawn comparator's wiring still costs more than the comparator itself.** The
  first drawing extracted 253 fF of wiring, with every line running to a column at the
  cell's edge. Each column now stands among its net's stubs, only the nets that carry the
  input difference before the decision keep paired and shielded tracks, and the logic
  nets share tracks where they do not overlap. The new drawing extracts 195.7 fF with
  eight more devices and two more capacitors. op and on carry 25 fF each, OUTN and OUTP
  18 to 19 fF and doneb 16 fF, because the latch's nets reach all three rows and both
  halves of the cell. Moving the latch PMOS into the lower row (196.9 fF) and a wider
  track pitch (188.0 fF at 0.7 um) did not help. On the extraction the comparator takes
  0.339 pJ a decision at tt and 0.483 pJ at fast_hot in its own bench, in which the SR
  latch changes state in every cycle, so the converter keeps the schematic until a denser
  floorplan with fewer channels is drawn.

- **A long step at the reset flipped the SR latch, which read as an offset of -23 mV.**
  In the clean-clone ``.ci/run`` of d585a8e the model's comparator deck read fast_hot
  mismatch sample 3 at -3.67 mV at 0.5 and 0.25 V common mode but -23.2 mV at 0 V, the
  model SNDR of that sample fell to 49.2 dB (48.95 dB in the run of 75a4ac1), and the
  resizing was taken back once. Rerun alone, the deck's SR latch flipped at CLK's fall
  in ten of the fourteen cycles at 0 V, where op and on precharged across 1 ns steps,
  and the search walked away from the trip point. With a 50 ps ceiling the offset read
  -3.72 mV and nothing flipped. The comparator decks now also pace the step while CLK is
  low and op and on still differ by 5 % of the supply. That gives -3.72 mV at the 1 ns
  ceiling, and the sample's model SNDR reads 58.48 dB.
