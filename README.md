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
                                       │           ├──[strongarm_comparator]──► decision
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
| cdac_side | 31 unit groups of four 4 Cu cells, D3 to D0 and a 1 Cu dummy, 512 Cu in all, each capacitor with its own cdac_driver inverter between VREF and VSS |
| strongarm_comparator | a dynamic integrating preamplifier driving a StrongARM latch, followed by an SR latch |
| clearshuffle_logic | sequencer, SAR register, 15-bit PRBS and barrel shifter, co-simulated from SystemVerilog |

The macro holds no feedback amplifier and no self-biased block, so no stability or
start-up row applies. The comparator's two stages are clocked and draw current only
while they evaluate, the bootstrap switch charges its boot capacitor from VDDA in every
hold phase, the CDAC drivers are inverters, and VREF comes from outside the macro.

## Results

All figures are from the schematic (no layout is drawn yet) and come from one `signoff
run signoff/clearshuffle.toml` on a clean clone of this circuit. Nothing here comes from
the model, which is not built yet. The specification's rows are in the first table, the
block budgets in the second.

| Row | Limit | Result | Where | Status |
|---|---|---|---|---|
| Ramp code error, 16 points, after offset and gain fit | ≤ 2 LSB | 0.497 / 0.511 / 0.004 | tt / slow_cold / fast_hot | met |
| Ramp code error with mismatch, 5 samples | ≤ 2 LSB | 0.497, 0.487, 0.458, 0.515, 0.479 | tt | met |
| Function code error, 8 ramp and 16 sine frames | ≤ 2 LSB | 0.534 (ramp 0.484, sine 0.534) | tt | met |
| Settling of a full-scale step in a 1 us track | ≤ 0.5 LSB | 0.0042 | slow_cold | met |
| Hold droop over one conversion | ≤ 0.5 LSB | 0.387 | fast_hot | met |
| Analog power at 250 kS/s | ≤ 6 uW | 0.792 | tt | met |
| Analog power at 2 kS/s | ≤ 150 nW | 8.96 | tt | met |
| ECG code error | ≤ 2 LSB | 0.305 | tt | met |
| Model, agreement, logic and flow rows | | not built | | open |

| Budget | Limit | Worst | Where |
|---|---|---|---|
| Switch on resistance, 0 to 1.0 V | ≤ 2 kOhm | 1.76 | slow_cold |
| Switch off leakage, 1.0 V across | ≤ 0.3 nA | 0.237 | fast_hot |
| Largest voltage across any switch device pair | ≤ 1.5 V | 1.41 | fast_hot |
| Comparator noise, .noise estimate, worst common mode | ≤ 450 uV | 451.4 (missed) | fast_hot, 0 V |
| Comparator decision of 0.49 mV | ≤ 100 ns | 10.5 | slow_cold |
| Comparator energy per decision | ≤ 0.3 pJ | 0.276 | fast_hot |
| Comparator offset sigma at 0 V common mode, 5 samples | ≤ 5 mV | 2.56 | tt |
| Comparator offset change from 0.5 V to 0 V, 5 samples | ≤ 1.95 mV | 0.66 | tt |
| Comparator wrong decisions in its SAR-sequence test | 0 | 0 | every corner |
| CDAC D8 settling to 0.1 LSB | ≤ 50 ns | 5.1 | slow_cold |
| Top-plate parasitic beyond the array | ≤ 60 fF | 54 | every corner |

Every whole-circuit run checks its own decisions. Its post script compares each
comparator decision with the sign of the held top-plate difference at the comparator
clock's rise and prints `wrong_decisions`, the count that disagrees by more than 0.5 mV.
It is 0 in the ramp at every corner and in the function and both power runs, which own
rows hold. In the mismatch samples the comparator offset moves the threshold, so 6 to 24
decisions of each sample go against the held difference. There every decision must
instead follow one threshold fitted to the run (`unexplained_decisions`, 0 in all five
samples, with thresholds from -3.40 to +4.18 mV). A step guard in `benches/harness.spice` makes this
hold: it bounds the simulator's time step while the comparator evaluates, since longer
steps resolve the latch the wrong way (`doc/design_notes.rst` has the runs).
`signoff/pending` lists every open item with its figure.

## Set-up

```
make
make test
```

`make` installs numpy and pytest for Python 3 if they are missing, creates
`$HOME/.xschem`, builds the leaf netlists and the co-simulated logic, runs the function
bench at the typical corner and prints each frame's code. `make test` runs the
measurement tests and `signoff run` on every configuration in `signoff/`, which is what
CI does through `.ci/run`.

## Tools

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2` | devices, models, standard cells, xschem symbols, Magic technology and KLayout DRC deck |
| ngspice 45 with XSPICE and OSDI | every bench, d_cosim co-simulation |
| Verilator, through `ngspice vlnggen` | the logic inside the transistor benches |
| xschem | netlists of the leaf cells |
| Magic | drawing cdac_side from `layout/cdac_side.tcl`, and signoff's extraction |
| netgen, KLayout | signoff's LVS and DRC of the drawn array |
| Python 3 with numpy and pytest | post-processing and its tests |
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |

`signoff run signoff/clearshuffle.toml` ends SIGNOFF OPEN while any item of
`signoff/pending` fails, and nothing is signed off until it ends SIGNOFF PASS.

## Run times

Wall time of one run at one corner on one thread. The sign-off run above ran up to eight
at a time on 8 cores, and the function and power_ecg benches were also timed alone:

| Bench | Frames | In the sign-off run | Alone |
|---|---|---|---|
| function | 8 ramp, 16 sine | 10 min 47 s | 8 min 56 s |
| ramp | 16 | 6 min 15 s to 6 min 49 s | |
| power_ppg | 6 | 2 min 23 s | |
| power_ecg | 4 at 250 kS/s, 2 at 2 kS/s | 12 min 15 s | 12 min 30 s |
| settling, droop | none (no logic) | 39 s, 14 s | |

The ECG run stays above 10 minutes, because 82 % of its time points fall in the idle
cycles between its two ECG frames. Every run is inside our limit of 15 minutes. The
whole `signoff run` took 23 min 24 s on 8 cores, and `.ci/run` on a clean clone
24 min 22 s.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf schematics and symbols: bootstrap_switch, cdac_driver, strongarm_comparator |
| `spice/` | cdac_side, the analog core with its interface cells, and the macro with the co-simulated logic |
| `layout/` | the Magic script that draws cdac_side, and the script of its picture |
| `rtl/` | the conversion logic and its co-simulation shell |
| `benches/` | ngspice decks and their post-processing |
| `signoff/` | the configurations, the copy of the locked limits and the pending list |
| `crossed/` | the crossed-corner configuration and its runner, outside CI (`make crossed`) |
| `tests/` | tests of the measurement code, with `cases/` for inputs written here and `faults/` for the planted faults |
| `doc/` | design review, design notes, crossed corners and the layout picture |
