# clearshuffle-sar

clearshuffle-sar is a 10-bit differential SAR ADC hard macro on IHP SG13G2 for a wearable
ECG and PPG sensor chip. It converts at 250 kS/s (PPG) or 2 kS/s (ECG) from a 4 MHz clock,
with a 1.0 V reference and 2.0 Vpp differential full scale, on sg13_lv devices from a
1.08 to 1.32 V supply over 0 to 70 C. The CDAC samples on its top plates and switches
monotonically. Its five MSBs are thermometer-coded over 31 equal units, and a cyclic
barrel shifter assigns the units from a start pointer that a 15-bit PRBS sets every
conversion, so static unit mismatch becomes noise instead of INL (doctoral thesis on a
SAR ADC with a reference ADC, section 5.3).

```
            VINP ──[bootstrap_switch]──┬── top_p ──┐
                                       │           ├──[two_stage_comparator]──► decision
            VINN ──[bootstrap_switch]──┼── top_n ──┘              │
                                       │                          ▼
              cdac_side (P) ◄──────────┤                   clearshuffle_logic
              cdac_side (N) ◄──────────┘          sequencer · SAR · PRBS · barrel shifter
               31 DEM units + D3..D0                              │
               35 cdac_driver each  ◄── 70 interface inverters ◄──┘
                    (VREF)                   (VDDD)
```

## Blocks

| Block | Circuit |
|---|---|
| bootstrap_switch | NMOS sampling switch whose gate a boot capacitor lifts by VDDA above the input during track |
| cdac_side | 31 DEM units of four 4 Cu cells, D3 to D0 and a 1 Cu dummy, 512 Cu in all, with a cdac_driver inverter between VREF and VSS for each of the 35 groups |
| two_stage_comparator | a dynamic integrating preamplifier with its input pair in weak inversion, driving a StrongARM latch, followed by an SR latch; the preamplifier is turned off and reset once the latch has fired |
| clearshuffle_logic | sequencer, SAR register, 15-bit PRBS and barrel shifter, each register group clocked through a kit clock gate only when it loads, co-simulated from SystemVerilog |

The specification asks for a StrongARM comparator. The comparator is a two-stage dynamic
design instead, an integrating PMOS first stage driving a StrongARM latch, because a single
PMOS StrongARM decided wrongly once the top-plate common mode fell below about 0.13 V
(doc/design_notes.rst, Comparator).

The nets between blocks in `spice/clearshuffle_sar.spice` carry no wire estimates yet. With
4 fF on each top plate, 2 to 3 fF on the switch and comparator controls and 2 fF on each
bottom-plate control, the ramp's mismatch sample 1 stopped with "timestep too small" at
30.3 us, and with a 100 TOhm shunt on every node the function run at fast_hot stopped the
same way at 84.5 us, so `signoff/pending` keeps the estimates open. The own row top_plate_difference
holds the difference of the two top-plate capacitances, from the model bench's block runs,
at 0.8 fF, which moves the mid-scale transition by 0.1 LSB.

The macro holds no feedback amplifier and no self-biased block, so no stability or
start-up row applies. The comparator's two stages are clocked and draw current only
while they evaluate, the bootstrap switch charges its boot capacitor from VDDA in every
hold phase, the CDAC drivers are inverters, and VREF comes from outside the macro.

## Results

The figures come from the `.ci/run` of commit 694161c on a clean clone, which ran `signoff
run` on every configuration in `signoff/`, among them `signoff/clearshuffle.toml`,
`signoff/cdac_side.toml`, `signoff/comparator_low_supply.toml` and
`signoff/function_corners.toml`. The last three
ended SIGNOFF PASS and the converter's configuration SIGNOFF OPEN, because its two logic
power rows are missed and stand in `signoff/pending`. Every bench that holds cdac_side (the
whole-circuit benches, agreement, cdac, settling, droop and array) simulates its drawn
layout, extracted with capacitance only, and is marked "extracted" below. The bootstrap and
comparator benches simulate the xschem schematics. The model rows come from the real-number
model with parameters from block runs on the extracted array at the same corner and sample,
and their comparator noise is the estimate of both stages from .noise. signoff labels every row of a
configuration of kind models "schematic" in its own tables, although the run folders'
netlists hold the extracted array. The datasheet
([doc/datasheet.rst](doc/datasheet.rst)) has the same figures with every row's corner.

| Row | Limit | Result | Corner | Source | Status |
|---|---|---|---|---|---|
| Ramp code error, 16 points, after offset and gain fit | ≤ 2 LSB | 0.589 / 0.471 / 0.004 | tt / slow_cold / fast_hot | extracted | met |
| Ramp code error with mismatch, 5 samples | ≤ 2 LSB | 0.774, 0.875, 0.511, 0.604, 0.511 | tt | extracted | met |
| Function code error, 8 ramp and 16 sine frames | ≤ 2 LSB | 0.899 | tt | extracted | met |
| Settling of a full-scale step in a 1 us track | ≤ 0.5 LSB | 0.0039 | slow_cold | extracted | met |
| Hold droop over one conversion | ≤ 0.5 LSB | 0.379 | fast_hot | extracted | met |
| Analog power at 250 kS/s | ≤ 6 uW | 0.845 | tt | extracted | met |
| Analog power at 2 kS/s | ≤ 150 nW | 9.61 | tt | extracted | met |
| ECG code error, against the fit of the PPG frames | ≤ 2 LSB | 0.300 | tt | extracted | met |
| Model SNDR near Nyquist at 250 kS/s, -1 dBFS, 3 samples a corner | ≥ 56 dB | 57.73 | fast_hot sample 2 | model | met |
| Model sigma INL with shuffling, 1 % unit mismatch, 50 runs | ≤ 0.2 LSB | 0.147 / 0.110 / 0.142 | tt / slow_cold / fast_hot | model | met |
| Sigma INL with shuffling over sigma INL without | ≤ 0.5 | 0.421 / 0.367 / 0.387 | tt / slow_cold / fast_hot | model | met |
| Largest code difference, model against transistors, 16-point ramp | ≤ 1 LSB | 0 / 1 / 0 | tt / slow_cold / fast_hot | extracted and model | met |
| Stretch: model SNDR at 2 kS/s and 70 C | ≥ 57 dB | 58.23 | fast_hot | model | met (gates nothing) |
| Failed checks of the logic testbench | 0 | 0 | | RTL in the ideal model | met |
| Unknown outputs after reset in Icarus | 0 | 0 | | RTL | met |
| Violations after detailed routing | 0 | 0 | | routed netlist | met |
| Worst setup and hold slack, slow and fast corners, 5 % derate | ≥ 0 ns | 8.95 and 0.091 | slow and fast | routed netlist | met |

Own rows added with the logic's clocking and the model's sampling instant:

| Row | Limit | Result | Source | Status |
|---|---|---|---|---|
| Largest code difference, model against transistors, 250 kS/s sine near Nyquist | ≤ 1 LSB | 0 | extracted and model, tt | met |
| Rising CLK edges from the release of RST_N to the first DONE, 250 kS/s and 2 kS/s | ≤ 20 | 20 and 20 | RTL in Icarus | met |
| Logic power at 250 kS/s, stock report_power at typical | ≤ 8 uW | 8.757 | routed netlist, gate-level activity | missed, pending |
| Logic power at 2 kS/s, stock report_power at typical | ≤ 1 uW | 1.519 | routed netlist, gate-level activity | missed, pending |

The function bench also runs at slow_cold and fast_hot, in `signoff/function_corners.toml`,
where it gives 0.679 and 0.596 LSB with no wrong decision. The locked row judges its code
error at typical only. The model's figures at tt are 58.36 to 58.69 dB over the three
samples (58.85 dB without mismatch, with the tone at -1 dBFS of the 1.970 Vpp that the
block runs give). Its unshuffled sigma INL is 0.349 LSB, and over the 50 runs the sigma INL
of a single run lies between 0.111 and 0.189 LSB shuffled (standard deviation 0.015) and
between 0.174 and 0.504 LSB unshuffled (0.072), so the draws move the pooled shuffled figure
little. The model and the transistors give the same code in all sixteen ramp frames at tt
and fast_hot, in fifteen at slow_cold, where frame 7 reads 482 on transistors and 483 in
the model, and in all five frames of the 250 kS/s sine. The block runs at tt put the
sampling instant 0.26 ns ahead of the first-order track lag after TRACK_B, with a spread of
0.62 ns over the input range. The PPG frames of the ECG run leave 0.600 LSB after their own
fit, and the 250 kS/s sine 0.365 LSB after its sine fit. The input full
scale, from the ramp fit's gain on the extracted array, is 1.969, 1.972 and 1.967 Vpp
differential at tt, slow_cold and fast_hot, against 2.0 Vpp with no top-plate parasitic.

| Budget | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Switch on resistance, 0 to 1.0 V | ≤ 2 kOhm | 1.76 | slow_cold | schematic |
| Switch off leakage, 1.0 V across | ≤ 0.3 nA | 0.237 | fast_hot | schematic |
| Largest voltage across any switch device pair | ≤ 1.5 V | 1.41 | fast_hot | schematic |
| Comparator noise of both stages, .noise estimate, worst common mode | ≤ 450 uV | 392.8 | fast_hot | schematic |
| Comparator decision of 0.49 mV | ≤ 100 ns | 32.4 | slow_cold | schematic |
| Comparator energy per decision | ≤ 0.3 pJ | 0.189 | fast_hot | schematic |
| Comparator offset sigma at 0 V common mode, 5 samples | ≤ 5 mV | 1.82 | tt | schematic |
| Comparator offset, largest change between 0.5, 0.25 and 0 V, 5 samples | ≤ 1.95 mV | 0.24 | tt | schematic |
| Comparator wrong decisions in its SAR-sequence test | 0 | 0 | every corner | schematic |
| Comparator noise of both stages at 1.08 V and 70 C, .noise estimate | ≤ 450 uV | 411.8 | fast_hot_low | schematic |
| CDAC D8 settling to 0.1 LSB | ≤ 50 ns | 9.3 | slow_cold | extracted |
| Top-plate parasitic beyond the array | ≤ 60 fF | 55.5 | every corner | extracted |
| Array alone, D8 settling with a 30 fF load | ≤ 50 ns | 9.32 | slow_cold | extracted |
| Difference of the two top-plate capacitances | ≤ 0.8 fF | 0.0073 | tt | model block runs, extracted array |

The low-supply comparator row comes from `signoff/comparator_low_supply.toml`, which keeps
two crossed corners (a hot die on a 1.08 V supply) that first missed the noise row. The
other crossings are run outside CI by `make crossed`, and `doc/crossed_corners.rst` holds
their figures.

Every whole-circuit run checks its own decisions. Its post script compares each
comparator decision with the sign of the held top-plate difference at the comparator
clock's rise and prints `wrong_decisions`, the count that disagrees by more than 0.5 mV.
It is 0 in the ramp and function runs at every corner and in both power runs, which own
rows hold. In the mismatch samples the comparator offset moves the threshold, so up to 16
decisions of a sample go against the held difference. There every decision must
instead follow one threshold fitted to the run (`unexplained_decisions`, 0 in all five
samples, with thresholds from -1.80 to +2.85 mV). A step guard in `benches/harness.spice`
makes this hold: it bounds the simulator's time step while the comparator evaluates, and
again while a large input's lagging first-stage output rises after the decision, since
longer steps resolve or flip the latch the wrong way (`doc/design_notes.rst` has the runs).
The fits cannot pass a dead converter. The offset and gain fit and the sine fit fail a gain
outside 0.9 to 1.1 of 512 codes per volt, the sine fit also fails codes that lag the input
by more than 3 degrees (an inverted converter lags by 180), and the threshold fit fails a
threshold beyond 15 mV. The ECG code is judged against the offset and gain fitted to the
PPG frames of the same run, so an error in the ECG frame is not diluted by them.
`signoff/pending` lists every open item with its figure.

## Power

The macro's power is the sum of the analog supplies (VDDA and VREF), the interface cells on
VDDD, and the logic. The specification's rows hold the analog part. Every figure below is at
tt and 27 C from the `.ci/run` of commit 694161c. The analog and interface figures come from
the whole-circuit runs power_ppg and power_ecg on transistors with the extracted array. The
logic figure is OpenROAD's stock report_power at the typical Liberty on the routed netlist,
with the activity of its gate-level simulation, which errs high (7.31 and 1.17 uW with each
flip-flop's default power group limited to the states that nothing else covers).

| Part | 250 kS/s (PPG) | 2 kS/s (ECG) | Source |
|---|---|---|---|
| Analog, VDDA and VREF | 0.845 uW | 9.61 nW | transistors, extracted array |
| Interface cells, VDDD | 0.123 uW | 5.17 nW | transistors, extracted array |
| Logic | 8.757 uW | 1.519 uW | routed netlist, stock report_power |
| Total | 9.73 uW | 1.53 uW | |

With the model's SNDR at tt (58.85 dB at 250 kS/s and 58.88 dB at 2 kS/s, -1 dBFS near
Nyquist, no mismatch sample), the Walden figure P/(2^ENOB fs) is 5.41 fJ per conversion step
at 250 kS/s and 10.3 fJ at 2 kS/s without the logic, and 54.3 fJ and 1070 fJ with it. The
logic dominates in both modes, and at 2 kS/s its ripple prescaler alone draws 0.91 uW
(stock), so both logic rows stay open in `signoff/pending`.

## Model

`model/clearshuffle_sar_model.sv` is a real-number model of the macro for the chip's own
simulations. It has the macro's pins, with the analog ones as `real`, and instantiates
`rtl/clearshuffle_logic.sv` unchanged, so its PRBS, barrel shifter and frame timing are the
RTL's. The analog core is replaced by its charge equations: the charge held on each top
plate, every unit and LSB capacitance and the top-plate parasitic, the switch's pedestal,
kT/C noise, the comparator's offset and noise at the decision's common mode, and the droop
from the switch's off leakage. `model/README.md` lists its equations, plusargs and
parameter file. With no parameter file the model is ideal.

The `model` bench characterises the blocks at its own corner and sample through signoff's
header and netlist (the extracted array, both switches open and the comparator in reset,
the comparator's trip point and .noise estimate of both stages at 0.5, 0.25 and 0 V, the switch's leakage,
and the sampling network's instant and on resistance at five input levels), then runs the
model in Verilator. The latch's noise is referred to the input through the first stage's
gain at the decision, which the noise deck reads in a transient, so at fast_hot with no
mismatch sample the model takes 392.5 uV at 0 V common mode (`.ci/run` of commit 694161c).
Its SNDR tone is -1 dBFS of the full scale that the block runs give.
The model holds the source at the measured sampling instant after TRACK_B, with the track
lag of the 1 kOhm source and the switch, so it agrees with the transistors at speed as
well as on held levels. The `agreement` bench runs the 16-point ramp on transistors and in
the model with the same PRBS seed and its own block runs, and compares the codes frame by
frame. The `power_ppg` bench does the same with its sine near Nyquist at typical, on the
run that measures the power, with no second transistor run. The model runs with its noise
off there, because ngspice's devices are silent in a transient.

## Logic

`rtl/clearshuffle_logic.sv` holds the sequencer, the SAR register, the PRBS, the barrel
shifters and the mode logic. Its power is set by its clock, not by its gates, so each
register group is clocked through the kit's integrated clock gate (sg13g2_lgcp_1) only at
the edges where it can load. One gate on CLK opens for a reset, a pin sample or a frame,
and every group sits behind a gate of its own under it. A ripple prescaler by 16, whose
first stage alone sees every (falling) CLK edge, counts the cycles of 16-cycle slots, and
frames start only at slot boundaries. The ECG frame timer counts the prescaler's turns, and
both are released by RST_N directly, not by the synchroniser that they would clock.

| Group | Clocked at |
|---|---|
| Reset synchroniser | every edge while RST_N is low or its release passes |
| EN, MODE, DEM_EN | the edge that ends cycle 14 of every slot |
| Sequencer (frame, track, comparator enable, DONE) | a frame's start, its cycle 3 and cycles 13 to 15 |
| DEM pointer | a frame's start |
| SAR register, four banks | a frame's start and the bank's own decision cycles |
| CODE and PRBS | the edge that starts cycle 15 |
| Prescaler | first stage at every falling CLK edge, later stages from the stage before |
| ECG frame timer | once a prescaler turn, its upper bits only when the lower bits wrap |

Every control that reaches the analog core leaves a flip-flop, the static barrel shifter
or the comparator's clock gate. The pins are read later than by a logic clocked at every
edge: between frames up to 14 cycles (3.5 us), and within a frame one edge later. The
datasheet gives the exact timing, and the logic testbench checks it.

The `flow` bench routes the logic with the kit's stock OpenROAD flow, times it at the slow
and fast corners with 5 % derate, and fails on any unclocked register or unconstrained
endpoint. It then simulates the routed netlist at gate level in Icarus beside the RTL in
each mode (20 frames at 250 kS/s and 2 frames at 2 kS/s, COMP_P from a fixed-seed sequence),
fails on any difference between them, and runs OpenROAD's report_power at the typical
Liberty on that activity and the routed parasitics. The stock figure errs high, because
OpenSTA adds each flip-flop's default power group on top of the matching conditional one.
The `logic_reset` bench counts the rising CLK edges from the release of RST_N to the first
DONE in each mode (20 in both), which own rows hold.

## Planted faults

Each fault is a patch under `tests/faults/` that signoff applies to a copy of the project,
and the check named must then fail. The first four were caught in the CI run above.

| Fault | Configuration | Slip | Caught by |
|---|---|---|---|
| fault_circuit | `signoff/clearshuffle.toml` | the bootstrap switch's boot capacitor drawn at a tenth of its area | switch_on_resistance |
| fault_layout | `signoff/cdac_side.toml` | D0's bottom plate given D1's track in the array, which shorts the two | LVS |
| fault_circuit_model | `signoff/clearshuffle.toml` | the fourth capacitor of DEM unit 30 left out of the drawn array, so the unit holds 12 Cu | model_sndr |
| fault_logic | `signoff/clearshuffle.toml` | the barrel shifter rotating the units the wrong way | logic_bench |
| fault_input_swapped | `signoff/comparator.toml` | the second-row input fingers of the drawn comparator gated by the other input | LVS |
| fault_well_open | `signoff/bootstrap_switch.toml` | the sampling devices' bulk cut from their isolated p-well in the drawn switch | LVS |

## Layout

`layout/cdac_side.tcl` draws one CDAC side in Magic (`make layout`, written to
`build/layout/`). The kit's cap_cmim cells sit in 16 by 8 slots at a 5.4 um pitch, one
instance for each capacitor of the schematic. Each DEM unit takes one point-symmetric pair
of slots near the centre and one far from it, D3's two cells lie on one diagonal of the
four centre slots, D2 on the other, and D1, D0 and the dummy capacitor share the fourth. A
ring of 52 dummy cells on VSS surrounds the array. The bottom plates leave on Metal4 tracks
to a Metal3 channel above the 35 hand-drawn cdac_driver inverters along the bottom edge,
and the top plate runs on TopMetal1 straps and two TopMetal2 spines, away from the
bottom-plate wires. The cell is 97.2 by 75.0 um (7290 um2). `signoff/cdac_side.toml`
passes the kit's DRC deck, LVS and its D8 settling row at every corner. The three plates
of the centre slot stand 0.24 um apart, the space of rule M5.e beside Metal5 wider than
0.39 um. On a small test layout the kit's deck reported M5.e between a wide and a narrow
line but not between two wide plates, so it does not guard that space here.

![cdac_side](doc/cdac_side_layout.png)

`layout/two_stage_comparator.tcl` draws the comparator (`make comparator-layout`). Its
devices stand in two PMOS rows and one NMOS row, mirrored about the input pair's axis. The
input pair is a common-centroid quad of 2.5 um fingers with a dummy at each end of both
rows, the two integrating capacitors and the latch's two capacitors sit mirrored above the
rows, and the clock drivers, the done gate and the tail device lie outside the mirrored
core. Both inputs enter on the axis, and each column stands among its own net's stubs. The
cell is 1261 um2 and extracts 195.7 fF of wiring. `signoff/comparator.toml` passes the
kit's DRC deck, LVS against the schematic's devices and its decision-time row at every
corner (24.5 ns at tt, 51.1 ns at slow_cold, 16.0 ns at fast_hot, from a `signoff run` of
that configuration when this drawing was made), and LVS catches the planted
fault_input_swapped. The converter's benches still simulate the comparator's schematic,
because the extraction takes 0.339 pJ a decision at tt and 0.483 pJ at fast_hot in the
comparator's own bench, against the converter's 0.3 pJ row. `signoff/pending` keeps that
item open.

![two_stage_comparator](doc/two_stage_comparator_layout.png)

`layout/bootstrap_switch.tcl` draws the bootstrap switch (`make switch-layout`). Its devices
stand in one row between two Metal3 channels with both cap_cmim above, and the sampling
devices and their isolated p-well (11.8 by 6 um) sit at the right edge, from which VOUT
leaves towards the top plate. The cascode has an isolated p-well of its own (4.76 by 6 um).
The cell is 63.9 by 32.4 um (2067 um2). `signoff/bootstrap_switch.toml` passes the kit's DRC
deck, LVS and its own on-resistance row on the extraction (1.41 kOhm at tt, 1.84 kOhm at
slow_cold and 1.33 kOhm at fast_hot, from a `signoff run` of that configuration while the
layout was built), and LVS catches the planted fault_well_open. The converter's benches
still simulate the switch's schematic with its wire estimates, because in the bootstrap
bench this extraction raises the largest voltage across a device to 1.60 V at fast_hot,
against the 1.5 V row (1.41 V on the schematic). Magic does not extract the kit's isolbox
and signoff's LVS reads none in a schematic, so the isolated wells are checked by DRC alone
and their junctions are simulated nowhere. `signoff/pending` keeps both items open.

![bootstrap_switch](doc/bootstrap_switch_layout.png)

## Set-up

```
make
make test
```

`make` installs numpy and pytest for Python 3 if they are missing, creates
`$HOME/.xschem`, builds the leaf netlists, the co-simulated logic and the drawn array,
runs the function bench at the typical corner and prints each frame's code. `make test`
also draws the comparator and the switch (`make comparator-layout switch-layout`), and
runs the measurement tests and `signoff run` on every configuration in `signoff/`, all side
by side with ten jobs for each configuration, which is what CI does through `.ci/run`. `make crossed` runs the
crossed corners outside CI, and `make layout-plot` redraws the array's picture (`make doc/two_stage_comparator_layout.png` and `make doc/bootstrap_switch_layout.png` the others). `make model`
builds the model's driver, `make lint` lints the RTL with Verilator's -Wall, and `make
datasheet RUN_LABEL="..."` redraws the datasheet's plots and results table from the run
folders of a whole sign-off run under `build/signoff/`. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | devices, models, standard cells, xschem symbols, Magic technology and KLayout DRC deck |
| ngspice 45 with XSPICE and OSDI | every bench, d_cosim co-simulation |
| Verilator, through `ngspice vlnggen` | the logic inside the transistor benches |
| Verilator with a C++ driver | the real-number model (`make model`), the logic testbench and the RTL lint (`make lint`) |
| Icarus Verilog | the reset test of the logic, and the gate-level simulation of the routed netlist for its power |
| OpenROAD flow scripts with Yosys and OpenROAD | place and route of the logic with sg13g2_stdcell (`flow/run.sh`) |
| matplotlib | the datasheet's plots (`make datasheet` installs it) |
| xschem | netlists of the leaf cells |
| Magic | drawing cdac_side from `layout/cdac_side.tcl`, and signoff's extraction |
| netgen, KLayout | signoff's LVS and DRC of the drawn array |
| Python 3 with numpy and pytest | post-processing and its tests |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

`signoff run signoff/clearshuffle.toml` ends SIGNOFF OPEN while any item of
`signoff/pending` fails, and nothing is signed off until it ends SIGNOFF PASS.

## Run times

Wall time of one run at one corner on one thread. In the `.ci/run` of commit 450cd3b, the
four configurations ran side by side with ten jobs each, up to about seventeen runs at a
time on 8 cores, which slows a run two to three times. The ramp, function and power_ecg
benches at tt were also timed alone, three at a time on the idle 8-core machine, from
commit cf1f149, and the flow on one thread beside a few other runs while it was built:

| Bench | Frames | In the CI run | Alone |
|---|---|---|---|
| function | 8 ramp, 16 sine | 17 min 36 s to 20 min 24 s | 8 min 9 s |
| ramp | 16 | 12 min 42 s to 15 min 6 s | 5 min 27 s |
| agreement | 16 on transistors, then block runs and the model | 10 min 36 s to 11 min 42 s | |
| power_ppg | 6 on transistors, then block runs and the model | 8 min 12 s | |
| power_ecg | 4 at 250 kS/s, 1 at 2 kS/s | 11 min 42 s | 5 min 37 s |
| model, with INL (no sample) | block runs, 2 records of 4,096 frames, 100 of 272,000 | 11 min 24 s to 11 min 42 s | |
| model, mismatch sample | block runs, 4,096 frames | 1 min 54 s to 2 min 6 s | |
| flow | routing, timing, gate-level activity and power | 8 min | 5 min 51 s |
| comparator, comparator_offset | none (block bench) | 4 min 24 s to 5 min 18 s, 1 min 24 s | |
| cdac, bootstrap | none | 2 min 24 s to 2 min 30 s, 1 min 18 s to 1 min 30 s | |
| logic, logic_reset | none | 54 s, 3 s | |

Every run is inside our limit of 15 minutes alone, and signoff allows a whole-circuit run
45 minutes so that a loaded CI machine does not time it out. `.ci/run` on a clean clone of
450cd3b took 36 min 16 s and 246 CPU minutes (user and system time of every process it
waited for): 2 min 54 s to build and run the measurement tests, 29 min 48 s for the
converter's checks and 3 min 36 s for its planted faults, while the other configurations
finished earlier. A second clean-clone run, of a08e0bd, which runs the measurement tests
beside the configurations, gave the same figures in 48 min 47 s and 329 CPU minutes. Every
run in it was about 30 % slower than in the first (the ramps 16.7 to 19.1 minutes, the
function run at tt 27.4), so the machine's throughput swung that much between two runs an
hour apart. A third, of 7405d82, which gives the whole-circuit benches 45 minutes, gave the
same figures in 47 min 3 s and 318 CPU minutes. A fourth, of 70a98d3 on a quieter machine,
took 38 min 54 s and 272 CPU minutes, and a fifth, of 2fe349d with shorter comparator, array
and cdac decks, 38 min 6 s and 267 CPU minutes (one model characterisation in it stopped on a
step ceiling that the next commit takes back). A sixth, of eb9505d, passed in 49 min 50 s
beside other simulations on the same machine. With the drawn comparator's and switch's
configurations added, a run of e6f5218 took 56 min 1 s and 284 CPU minutes and failed on the
wire estimates (see `signoff/pending`). A run of 39 min 1 s and 273 CPU minutes, of 45fe1e2,
passed without them. A run of 75a4ac1, with the resized comparator and the drawn switch in
the converter's benches, took 85 min 22 s beside other simulations and failed: the
low-supply bench of the resized comparator ran out of its 30 minutes, the drawn switch
raised hold_droop and switch_device_voltage above their rows, and a fast_hot mismatch sample
of the resized comparator failed the model's SNDR row. A run of d585a8e, with the switch's
schematic back, failed on that sample again, so the comparator before the resizing came back
until that sample's offset was traced to the simulator's step at the comparator's reset
(`doc/design_notes.rst`). A run of 2111efd, with that comparator, passed in 35 min 37 s.
A run of 26a3895, with the resized comparator and its repaired decks, passed in 23 min 21 s
and 155 CPU minutes. The machine was faster that day: the 16-frame ramp at tt of the
comparator before the resizing took 3 min 10 s with eight runs side by side, against
5 min 27 s alone in the table, and that of the resized comparator 3 min 57 s. The next run,
of 338d636, gave the same figures in 23 min 57 s and 162 CPU minutes. These two are the
first consecutive runs inside our aim of 30 minutes since the logic's power and the model
at speed came in, so the item left `signoff/pending` then, but the work in a run did not
shrink. A run of 694161c, which moves three Metal5 plates of the array by 15 nm and
does the same work (the ramp at tt took 23,795 time points against 23,802 before), passed in
35 min 30 s and 238 CPU minutes, with its eight ramps taking 11 to 13 minutes each side by
side, so the item is open in `signoff/pending` again. The
earlier clean-clone runs, with fewer benches, took 29 min 50 s to 40 min 48 s.
`doc/design_notes.rst` has what was tried.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bootstrap_switch, cdac_driver, two_stage_comparator |
| `spice/` | cdac_side, the analog core with its interface cells, and the macro with the co-simulated logic |
| `layout/` | the Magic script that draws cdac_side, and the script of its picture |
| `rtl/` | the conversion logic and its co-simulation shell |
| `model/` | the real-number model, its driver, its block characterisation decks and analysis |
| `benches/` | ngspice decks and their post-processing, the agreement bench, the logic testbenches |
| `flow/` | the OpenROAD flow configuration, SDC, the script that runs it, and the gate-level activity bench and power script |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `crossed/` | the crossed-corner configuration and its runner, outside CI (`make crossed`) |
| `tests/` | tests of the measurement code, with `cases/` for inputs written here and `faults/` for the planted faults |
| `doc/` | the datasheet with its plot script and plots, design review, design notes, crossed corners and the layout picture |
