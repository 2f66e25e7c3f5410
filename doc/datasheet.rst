clearshuffle-sar datasheet
==========================

clearshuffle-sar is a 10-bit differential SAR ADC hard macro on IHP SG13G2, built on sg13_lv
devices for a wearable ECG and PPG sensor chip. It converts at 250 kS/s (PPG) or 2 kS/s (ECG)
from a 4 MHz clock, a 1.0 V reference and a 1.08 to 1.32 V supply, over 0 to 70 C.

The inputs are sampled on the top plates of two CDAC sides and converted by monotonic
switching (Liu et al., 2010). The five MSBs of each side are thermometer-coded over 31 equal
units. A cyclic barrel shifter assigns the units from a start pointer that a 15-bit PRBS sets
at every conversion, so static unit mismatch becomes noise instead of INL (doctoral thesis on a
SAR ADC with a reference ADC, section 5.3). With DEM_EN low the pointer stays at 0 and the
units are fixed, which is the unshuffled reference mode of section 5.4 of the same thesis.

Block diagram
-------------

::

    VINP ──► bootstrap_switch ──► top_p ──► cdac_side P ──┐
                                                          ├──► two_stage_comparator ──┐
    VINN ──► bootstrap_switch ──► top_n ──► cdac_side N ──┘                           │
                                                 ▲                                    │ decision
                                                 │ bottom-plate controls              ▼
                                                 └────────────────────────── clearshuffle_logic
                                                                                ▲           │
                                                 CLK RST_N EN MODE DEM_EN ──────┘           │
                                                 CODE[9:0] DONE POINTER[4:0] ◄──────────────┘

.. list-table:: Blocks
   :header-rows: 1
   :widths: 22 10 68

   * - Block
     - Instances
     - Function
   * - bootstrap_switch
     - 2
     - Bootstrapped NMOS sampling switch (Abo and Gray) whose boot capacitor is a cap_cmim.
       A cascode pull-down keeps every device within 1.5 V.
   * - cdac_side
     - 2
     - One CDAC side of 512 unit capacitors Cu (4.01 fF on the extracted array at tt, from the
       model bench of the run named below, about 2.05 pF in all).
       31 DEM units of 16 Cu serve D8 to D4, fixed groups serve D3 to D0, and a 1 Cu dummy
       stays at VSS. It is drawn in Magic as a common-centroid array with dummies and its
       35 bottom-plate drivers.
   * - cdac_driver
     - 70
     - Minimum-size bottom-plate inverter between VREF and VSS.
   * - two_stage_comparator
     - 1
     - PMOS-input dynamic comparator with an integrating first stage, a latch and an SR latch
       that holds the decision for the logic. The input pair runs in weak inversion, and the
       first stage is turned off and reset once the latch has fired. It departs from the single StrongARM that the
       specification names, because a single PMOS StrongARM decided wrongly below about
       0.13 V of top-plate common mode.
   * - clearshuffle_logic
     - 1
     - SystemVerilog sequencer, SAR register, PRBS, barrel shifter and mode logic. Each
       register group is clocked through the kit's integrated clock gate only in the cycles
       in which it loads, and a ripple prescaler whose first stage alone sees every CLK edge
       times the ECG frames.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 58

   * - Pin
     - Direction
     - Level
     - Function
   * - VINP, VINN
     - analog in
     - 0 to 1.0 V
     - Differential input with a 0.5 V common mode
   * - VREF
     - supply in
     - 1.0 V
     - Reference, and supply of the CDAC drivers
   * - VDDA
     - supply
     - 1.08 to 1.32 V
     - Comparator and bootstrap switches
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - Logic and interface cells. It must not be below VREF, because it turns off the
       drivers' PMOS devices.
   * - VSS
     - ground
     -
     - Common ground
   * - CLK
     - in
     - VDDD
     - 4 MHz conversion clock
   * - RST_N
     - in
     - VDDD
     - Asynchronous reset, active low
   * - EN
     - in
     - VDDD
     - Converts while high
   * - MODE
     - in
     - VDDD
     - 0 for 250 kS/s, 1 for 2 kS/s
   * - DEM_EN
     - in
     - VDDD
     - 1 shuffles the MSB units, 0 holds the pointer at 0
   * - CODE[9:0]
     - out
     - VDDD
     - Result in offset binary
   * - DONE
     - out
     - VDDD
     - High for one clock cycle when CODE updates
   * - POINTER[4:0]
     - out
     - VDDD
     - Start unit of the frame in progress, for test

Operation
---------

A conversion takes one frame of 16 CLK cycles, counted from the rising edge that starts
cycle 0.

.. list-table:: Frame timing
   :header-rows: 1
   :widths: 14 86

   * - Cycle
     - Action
   * - 0 to 3
     - The sampling switches close at the edge that starts cycle 0 and every bottom plate
       returns to VREF. The inputs are tracked for exactly 1.0 us.
   * - 4
     - The switches open at the rising edge, which is the sampling instant.
   * - 4 to 13
     - One decision a cycle, D9 in cycle 4 to D0 in cycle 13. The comparator clock is high
       in the second half of the cycle. The logic takes the decision at the next rising edge
       and switches one group on the side that compared higher from VREF to VSS, and the
       CDAC settles for 125 ns while the comparator is in reset.
   * - 14
     - D0 is taken at the edge that starts the cycle.
   * - 15
     - CODE updates at the edge that starts the cycle, DONE is high for the cycle, and the
       PRBS steps.

CODE holds its value until the next frame's cycle 15, so it can be read at the rising edge
that ends DONE. The sampling instant leads the CODE update by 11 cycles (2.75 us).

.. list-table:: Modes
   :header-rows: 1
   :widths: 12 18 18 52

   * - MODE
     - Frame period
     - Sample rate
     - Between frames
   * - 0 (PPG)
     - 16 cycles
     - 250 kS/s
     - Frames follow back to back.
   * - 1 (ECG)
     - 2000 cycles
     - 2 kS/s
     - The sampling switches stay open while their boot capacitors recharge, and the
       comparator clock is held low by the clock gate, so the comparator draws only
       leakage. The bottom plates keep the levels of the last conversion until the next
       frame's cycle 0.

The control pins act as follows:

- Frames start only at the boundaries of 16-cycle slots, counted by the logic's prescaler
  from the release of RST_N. EN, MODE and DEM_EN are sampled by one flip-flop at the
  rising edge that ends cycle 14 of every slot and read at the edge that ends the slot,
  so the logic's clock reaches the pin synchronisers in two cycles of each slot only.
- RST_N is asynchronous. While it is low the logic idles with CODE at 0, DONE low, the
  pointer at 0 and the PRBS at its seed. Its release passes a two-stage synchroniser. With
  EN high the first frame starts at the fifth rising edge of CLK after RST_N rises while
  CLK is low (the fourth if it rises while CLK is high), and DONE first rises 15 edges
  after that. RST_N should be held low until the supplies have settled.
- EN low lets the frame in progress finish and then holds the idle state of ECG mode. EN
  or MODE act at the end of the frame in progress if they change before the edge that
  ends its cycle 14. Between frames a rise of EN at MODE = 0, or a fall of MODE, starts a
  frame 2 to 17 rising edges after the change, so a pin can be read up to 14 cycles
  (3.5 us) later than by a logic clocked at every edge. At MODE = 1 the next frame
  starts no earlier than 2000 cycles after the start of the last one.
- DEM_EN is read at the start of each frame. The pointer is the low five bits of the PRBS,
  with 31 taken as 0. The PRBS is a Fibonacci LFSR on x^15 + x^14 + 1 that steps once per
  frame in both states of DEM_EN, and its seed is a parameter of the logic.

Input range, supply and reference
---------------------------------

The code is offset binary, and code 512 sits just above zero differential input. One LSB is
VREF/512, 1.953 mV of differential input at VREF = 1.0 V. The ideal full scale of 2 VREF
(2.0 Vpp differential) shrinks to 2.0 Vpp/(1 + Cp/C) with the top-plate parasitic Cp beyond
the array. On the extracted array the offset and gain fit of the 16-point ramp gives a full
scale of |full_scale| differential over the three corners (see the results below). The
benches stay within ±0.85 V differential, and larger inputs have not been simulated.

.. list-table:: Operating conditions
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Value
   * - VDDA, VDDD
     - 1.08 to 1.32 V, with VDDD not below VREF
   * - VREF
     - 1.0 V from outside the macro
   * - Temperature
     - 0 to 70 C
   * - CLK
     - 4 MHz
   * - Input common mode
     - 0.5 V
   * - Input pin voltage, VINP and VINN
     - VSS to VDDA - 0.08 V. The sampling devices sit in an isolated p-well that follows the
       input while tracking, and an input above VDDA forward-biases that well against its
       NWell ring on VDDA.
   * - Source impedance
     - 1 kOhm per side, as in every bench

The reference charges the CDAC in every decision and at the reset of each frame, and its
mean power is part of the analog power below. The power rows of the specification count
VDDA and VREF. The macro power table in the results adds the interface cells on VDDD, from
the same whole-circuit runs, and the logic, from the routed netlist. The benches feed VREF through 10 Ohm and CLK with 1 ns edges, and every whole-circuit
bench starts from a supply ramp and a reset. A source of higher impedance or a slower
reference has not been simulated.

Results
-------

The sign-off corners pair slow devices with a cold, low supply and fast devices with a hot,
high supply:

.. list-table:: Sign-off corners
   :header-rows: 1
   :widths: 20 14 14 16 36

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.20 V
     - 27 C
     - typical
   * - slow_cold
     - ss
     - 1.08 V
     - 0 C
     - wcs
   * - fast_hot
     - ff
     - 1.32 V
     - 70 C
     - bcs

Every table row and plot below names its source:

- "transistors, extracted array" is a bench of the whole converter or of the sampling
  network, in which both cdac_side instances are the drawn array extracted with capacitance
  only and the other blocks are their schematics. signoff labels these rows "schematic",
  but their run folders hold the extracted array.
- "schematic" is a block bench of the bootstrap switch or the comparator.
- "extracted layout" is the array's own configuration, which also judges its DRC with the
  kit's deck and its LVS.
- "model" is the real-number model with parameters from block runs on the extracted array.
- "RTL" and "routed netlist" are the logic's testbenches and its OpenROAD flow.

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
comparator noise is an estimate from .noise at the DC points of its integration phase, the
worst of 0.5, 0.25 and 0 V common mode. It counts both stages, the latch's referred to the
input through the first stage's gain at the decision, which a transient of the same bench
measures. The model takes the same sum at each corner and common mode, 392.5 uV at 0 V and
fast_hot with no mismatch sample in the run named below. A row marked "not run" has no
figure in that run, and stands in the project's pending list.

.. include:: datasheet_results.rst

Layout
------

The CDAC side, the comparator and the bootstrap switch are drawn, each in its own cell, but
the macro has no outline or pin placement yet. The array is 97.2 by 75.0 um, with the kit's
cap_cmim cells in 16 by 8 slots, a ring of dummy cells on VSS, and the 35 drivers along its
bottom edge. The switch is 63.9 by 32.4 um, with its sampling devices in an isolated p-well
at the edge that faces the top plate. The comparator is 1261 um2. The converter's benches
simulate the array from its extraction and the switches and the comparator from their
schematics. The switch's extraction raised its largest device voltage to 1.60 V at fast_hot
against the 1.5 V row, and the comparator's drawing takes 0.339 pJ a decision at tt against
the 0.3 pJ row.

.. figure:: cdac_side_layout.png
   :width: 600px

   One CDAC side as drawn by ``make layout`` and pictured by ``make layout-plot``, the
   layout that the runs above extract (extracted layout).
