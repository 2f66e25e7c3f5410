# Real-number model

The model replaces the analog core of the macro by its charge equations and keeps the
project's logic. `clearshuffle_sar_model` instantiates `rtl/clearshuffle_logic.sv` unchanged
as `logic_core`, so the PRBS, the barrel shifter and the frame timing are those of the RTL,
and its codes can be compared with a transistor run frame by frame.

## Equations

We keep one top-plate node per side. Each holds 35 group capacitances (31 DEM units, D3 to
D0), the dummy on VSS and a parasitic capacitance to VSS that may depend on the plate
voltage.

- When TRACK_B rises, the charge of each plate is taken with the sampled input on the top
  plate and every bottom plate at VREF. The switch leaves a pedestal on the plate as it
  opens, a table of the input voltage, and kT/C noise of the plate's whole capacitance is
  added to it.
- The sampled input is the source at the TRACK_B edge moved along its slope by the
  switch's sampling delay less the track time constant. The plate lags a moving source by
  (Rs + Ron) C, with Rs the bench's source resistance, Ron the switch's on resistance and
  C the plate's array and parasitic, and the switch opens its sampling delay after
  TRACK_B. Both Ron and the delay are tables of the input voltage. Near Nyquist the source
  moves about 0.3 mV/ns on each pin and the plate holds it about 5 ns before TRACK_B,
  so a model that sampled at the edge itself would be off by 1 to 2 LSB.
- At each rise of the comparator clock the plate voltage is solved from charge
  conservation for the bottom plates that the logic has switched to VSS so far. The
  parasitic charge is the integral of its table, so a voltage-dependent parasitic
  compresses large steps correctly.
- Before each decision the switch leakage, a table of the input and top-plate voltages, is
  integrated over the time since the last decision.
- The comparator decides `comp_p = (vtop_p - vtop_n + offset(vcm) + noise) >= 0`, with the
  offset and the rms noise interpolated between 0, 0.25 and 0.5 V common mode and held
  beyond. A tie resolves towards P, which keeps the ideal transfer's floor.

With no parameter file the model is ideal: units of 16 Cu, binary D3 to D0, Cu = 4 fF,
and no parasitic, offset, noise or leakage. It then gives exactly
`code = clamp(floor(512 + 512 * (vinp - vinn) / vref), 0, 1023)`.

## Pins and plusargs

The analog pins are `real` in volts. `vinp_slope` and `vinn_slope` carry the sources'
slopes at the TRACK_B edge in V/s, and read zero where they are left open. Every other pin
is that of the macro.

| Plusarg | Default | Function |
|---|---|---|
| `+parameters=FILE` | none, ideal | parameter file, one `name value` a line in SI units |
| `+noise=0` | 1 | turns comparator and kT/C noise off |
| `+seed=N` | 1 | seed of the noise |
| `+mismatch_sigma=S` | 0 | relative sigma of every Cu, drawn once at time 0 |
| `+mismatch_seed=N` | 1 | seed of the mismatch draws |
| `+source_resistance=R` | 0 | source resistance on each input pin in Ohm, which the driver sets to 1 kOhm |

A group of n Cu gets n independent mismatch draws on top of its parameter value. The
random numbers come from the model itself, so Verilator and Icarus draw the same
sequences.

## Parameter file

| Name | Unit | Meaning |
|---|---|---|
| `cap_p_u0` to `cap_p_u30`, `cap_p_d3` to `cap_p_d0`, same with `_n_` | F | group capacitance to its own bottom plate |
| `cap_p_dummy`, `cap_n_dummy` | F | dummy on VSS |
| `parasitic_p_0v00` to `parasitic_p_1v00`, same with `_n_` | F | parasitic at 0, 0.25, 0.5, 0.75 and 1.0 V on the plate |
| `pedestal_p_0v00` to `pedestal_p_1v00`, same with `_n_` | V | held level less the input, at inputs of 0 to 1.0 V |
| `sampling_delay_p_0v00` to `sampling_delay_p_1v00`, same with `_n_` | s | from TRACK_B at half of VDDD to the switch opening, at inputs of 0 to 1.0 V |
| `switch_resistance_p_0v00` to `switch_resistance_p_1v00`, same with `_n_` | Ohm | switch on resistance while tracking, same inputs |
| `offset_0v00`, `offset_0v25`, `offset_0v50` | V | added to `vtop_p - vtop_n` at that common mode |
| `noise_0v00`, `noise_0v25`, `noise_0v50` | V rms | comparator input noise at that common mode |
| `leakage_<vin>_<vtop>`, for example `leakage_1v00_0v25` | A | switch leakage into the top plate at that input and top-plate voltage |
| `temperature` | K | for kT/C |
| `clock_period` | s | time base of the droop, 250 ns |

An unknown name or a line that does not read stops the simulation.

## Characterisation

`model/characterise.sh` runs five decks at the corner and sample of its bench, through the
header and netlist that signoff gives, and writes `parameters.txt` in the run folder. The
model bench and both agreement benches call it.

- `cdac.sp` holds the analog core of `spice/clearshuffle_sar.spice` with the comparator in
  reset. Both plates track 0, 0.25, 0.5, 0.75 and 1.0 V in turn, and each held level less
  its input is the pedestal. With the switches open after the last level, the groups
  switch to VSS one at a time on both sides together, in conversion order, which walks
  the plates down to about 20 mV. At 1.0, 0.75, 0.5, 0.25 and 0 V a known charge of 55 fC is put on P,
  then on N, then taken off both. The common step gives each plate's capacitance to
  fixed nodes, which turns every group step into a capacitance. The one-sided steps give
  the capacitance that a differential step sees, which counts the coupling between the
  plates twice, and the parasitic is that less the array.
- `comparator.sp` finds the trip point at 0.5, 0.25 and 0 V common mode by a successive
  approximation of 14 cycles, and the integration time of each.
- `comparator_noise.sp` writes the input noise density of a static copy biased as in its
  integration phase, and the latch's noise density at fp/fn from a second copy held at its
  balance point. A transient of the same comparator reads, at each common mode, the first
  stage's gain at the instant fp/fn reach the latch's threshold and the window from there to
  the decision. The first stage's rms noise is its density weighted with sinc^2(f * tint),
  the latch's is its density weighted over that window and divided by the gain, and the
  model takes the root sum of squares of the two. It is an estimate from .noise, because
  ngspice has no periodic noise analysis. At fast_hot with no mismatch sample the model
  takes 373.6, 381.2 and 392.5 uV at 0.5, 0.25 and 0 V, where the comparator bench's
  `comparator_noise` row reads 392.8 uV (`.ci/run` of commit 694161c on a clean clone).
- `leakage.sp` sweeps one switch in hold over input and output voltages from 0 to 1.0 V.
- `sampling.sp` holds the same analog core, with TRACK_B rising in 0.2 ns into the kit's
  inverter as the logic drives it, and 1 kOhm sources. Each input level of 0 to 1.0 V is
  tracked twice while the sources ramp through it at 1.5 mV/ns, rising on P and falling on
  N, then the other way round. A plate's two held levels differ by twice the slope times
  its sampling instant after TRACK_B, with the pedestal cancelled. A 10 uA current put on
  the plates earlier in each track reads the switch's on resistance. The sampling delay is
  the sampling instant plus the track time constant that the model will take off again, so
  the model holds the measured instant at 1 kOhm whatever the split.

The dummy is taken as one Cu of the units, so the parasitic includes the dummy's wiring.
Each group switches once, at the plate voltage where its turn comes in a conversion,
because the cap_cmim model is linear. Only the parasitic depends on the plate voltage, and
it is read at the five levels.

## Bench figures

| Figure | Unit | What it is |
|---|---|---|
| `sndr_nyquist_db` | dB | 4096 frames at 250 kS/s, -1 dBFS of `full_scale_vpp`, 2039 cycles, noise on |
| `sndr_ecg_db` | dB | the same record at 2 kS/s |
| `sigma_inl_dem_lsb` | LSB | pooled sigma INL over codes 1 to 1022, 50 mismatch seeds of 1 % per Cu, shuffled |
| `sigma_inl_fixed_lsb` | LSB | the same runs with DEM_EN low |
| `sigma_inl_ratio` | | shuffled over fixed |
| `sigma_inl_dem_min_lsb`, `_max_lsb`, `_std_lsb` | LSB | smallest, largest and standard deviation of the 50 runs' own sigma INL, shuffled |
| `sigma_inl_fixed_min_lsb`, `_max_lsb`, `_std_lsb` | LSB | the same with DEM_EN low |
| `offset_*_mv` | mV | comparator offset as the model adds it |
| `noise_*_uv_estimate` | uV | comparator noise of both stages, estimate from .noise |
| `noise_second_*_uv_estimate` | uV | the latch's share of it, referred to the input |
| `gain_*` | | first stage's gain at the decision |
| `parasitic_p_ff`, `parasitic_n_ff` | fF | mean parasitic over 0 to 1.0 V, as a differential step sees it |
| `coupling_p_ff`, `coupling_n_ff` | fF | coupling between the plates |
| `cu_p_ff`, `cu_n_ff` | fF | mean Cu of the units |
| `sampling_gain_p`, `sampling_gain_n` | | slope of the held level over 0 to 1.0 V of input |
| `full_scale_vpp` | V | differential full scale of the array with its parasitic and sampling gain |
| `top_plate_p_ff`, `top_plate_n_ff`, `top_plate_difference_ff` | fF | capacitance a differential step sees on each top plate at 0.5 V, and the difference of the two |
| `unit_spread_p_percent`, `unit_spread_n_percent` | % | spread of the 31 DEM units over their mean |
| `share_error_p_percent`, `share_error_n_percent` | % | largest error of D3 to D0 against 8, 4, 2 and 1 sixteenths of a unit |
| `leakage_na` | nA | switch leakage with 1.0 V across, larger direction |
| `sampling_delay_p_ns`, `sampling_delay_n_ns` | ns | mean sampling delay after TRACK_B over 0 to 1.0 V |
| `sampling_delay_spread_ns` | ns | its range over the inputs and both sides |
| `track_time_constant_ns` | ns | mean (1 kOhm + Ron) C over 0 to 1.0 V |
| `switch_resistance_ohm` | Ohm | largest on resistance over 0 to 1.0 V |

The SNDR is the tone's bin against every other bin but DC, with the fs/2 bin counted once,
since it stands for one frequency where the others stand for two. The comparator noise in
every SNDR and INL figure is the estimate of both stages from .noise, which errs
high because the first stage's noise copy sinks its current in the reset switches. The INL rows run only without a
mismatch sample, since the sampled runs judge SNDR alone.
Each code-density run is a ramp of 272,000 frames from -1.0 to +1.0 V, a mean of at least 256 hits a
code. INL is the end-point INL of each code's upper transition, and the sigma is pooled
about each run's mean. The run folder keeps `spectrum_nyquist.txt`, `spectrum_ecg.txt` and
the INL curves of seed 1 with and without shuffling (`inl_dem.txt`, `inl_fixed.txt`).

## Running

`make model` builds `build/model/clearshuffle_model`, a Verilator C++ driver that clocks the
model as `benches/harness.spice` does. `build/model/clearshuffle_model --help` lists its
inputs (PWL table, coherent sine or ramp) and outputs (one line a frame or a histogram).
In the harness TRACK_B rises 5.35 ns after each CLK edge, which is the driver's default
`--track-delay`. The agreement benches read the delay from their transistor record instead
and hold every frame's sampling instant to it within 1 ns.
