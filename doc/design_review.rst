Design review
=============

The plan was reviewed before any design work, and again by a second reading of the plan
and the specification. After the whole specification was built and signed off, the built
design was reviewed against its netlists, benches, logic, model and layout, and the plan
was amended (R7 to R25). Each finding was worked as a concrete case. The table keeps the
failing case, its severity, the fix, and the bench, test or open item that covers it.
Open items are keys of ``signoff/pending``. Tests are in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The top-plate parasitic shrinks the input range to 2.0 Vpp/(1 + Cp/C). With 10 %
       of parasitic the old ramp ends at ±0.94 V clip at both ends and leave about
       11 LSB after the offset and gain fit.
     - high
     - The whole top-plate parasitic is budgeted at 3 % (60 fF a side). Every bench stays
       within ±0.85 V differential.
     - ``ramp`` and ``function`` benches. Own row ``cdac_top_parasitic``. The ramp
       bench prints the full scale of the extracted array (``full_scale_vpp``).
   * - R2
     - 32 hits per code leave so much estimation noise in the code-density test that the
       shuffled over unshuffled sigma-INL ratio reads 0.52 to 0.61 on a circuit whose
       true ratio is about 0.3.
     - high
     - The code-density test of the model uses a deterministic slow ramp with at least
       256 hits per code.
     - ``model`` bench, which prints both sigma INL figures, their spread over the 50
       runs and the hits per code.
   * - R3
     - A unit capacitance measured on cdac_side alone misses 10 to 20 fF of comparator
       and switch capacitance, which moves the model's end codes by 2 to 5 LSB against
       the transistors.
     - high
     - The charge measurement holds the whole top-plate network, both switches open and
       the comparator in reset, at the common modes of the conversion.
     - ``agreement`` bench at every corner (own row ``agreement``).
   * - R4
     - The sample lags the source by 4 to 7 ns, which is up to 2.3 LSB at the zero
       crossings of the function sine. Offset and gain removal cannot take out a phase.
     - medium
     - The sine is judged by the residual of a three-parameter sine fit at its known
       frequency (3 cycles in 16 frames, 0.85 V peak).
     - ``function`` bench, and ``test_sine_fit_absorbs_a_delay``.
   * - R5
     - In the textbook bootstrap the node under the cascode pull-down floats to
       VDD - Vth while the gate sits at VIN + VDD, so the cascode sees 1.4 to 1.6 V.
     - medium
     - That node is held at VDDA during tracking, and the boot capacitor's bottom is
       pulled down before the cascode path turns on at the end of tracking.
     - ``bootstrap`` bench, own row ``switch_device_voltage`` at every corner.
   * - R6
     - A 64-frame function run and an unbudgeted ECG run broke the CPU time, and an
       offset and gain fit through two or three ECG codes judges nothing.
     - medium
     - The function bench converts 8 ramp and 16 sine frames, since the ramp bench
       converts 16 levels at every corner. ``power_ecg`` converts four frames at
       250 kS/s and one at 2 kS/s, all judged after one fit, and averages the power over
       the 500 us from the last 250 kS/s frame to the ECG frame. The plan's third ECG
       frame was dropped because it took the run to 11.9 minutes, and the second when
       the extracted array took it past 15.
     - ``function`` and ``power_ecg`` benches. Run times are in the README.
   * - R7
     - The routed logic draws 27.1 uW at 250 kS/s and 24.2 uW at 2 kS/s (stock report_power
       38.0 and 34.9 uW) against 1.05 uW and 10.7 nW of analog power, because 85 flip-flops
       and a clock tree of buf_8 and buf_16 see every 4 MHz edge, also in the idle cycles
       of an ECG frame.
     - high
     - Each register group is clocked through the kit's clock gate only in the cycles in
       which it loads, an ECG frame timer whose first prescaler stage alone sees every
       edge, a clock tree sized for its sinks, and budgets of 8 uW and 1 uW.
     - ``flow`` bench, which simulates the routed netlist at gate level in both modes and
       runs report_power on that activity. Own rows ``logic_power_ppg`` and
       ``logic_power_ecg``, both missed after three attempts (8.757 and 1.519 uW stock) and
       open in ``signoff/pending``. The datasheet's macro power table.
   * - R8
     - The offset and gain fit had no bound on the gain, so a record of constant codes
       fitted to 5.7e-13 LSB and an inverted one to 0.43 LSB. A stuck comparator's
       threshold could be placed outside every held level and explain all its decisions.
     - high
     - The line and sine fits fail a gain outside 0.9 to 1.1 of 512 codes per volt, and the
       sine fit also fails codes that lag the input by more than 3 degrees, which catches
       an inverted sine. The threshold fit fails a threshold beyond 15 mV.
     - ``test_line_fit_fails_a_gain_outside_the_window``,
       ``test_sine_fit_fails_a_dead_inverted_or_scaled_converter``,
       ``test_threshold_fit_fails_a_stuck_comparator``, and the constant, inverted and
       half-gain records of ``test_ramp_fails_a_broken_converter``,
       ``test_function_fails_a_broken_converter_in_either_part``,
       ``test_power_ppg_fails_a_broken_converter`` and
       ``test_power_ecg_fails_a_broken_converter``.
   * - R9
     - The offset benches print the offset's magnitude, so the sigma row takes the sigma of
       magnitudes (2.45 mV against 2.75 mV signed on the same samples), and the shift row
       takes the largest of five samples instead of 3 sigma.
     - medium
     - Signed offsets with the sigma statistic, and the shift judged at 3 sigma.
     - Open. On branch comparator-resize, signed offsets gave a sigma of 2.72 mV at 0 V
       and a shift of -1.24 to +1.87 mV at 3 sigma on the comparator before the resizing,
       both met (``offset_signed`` in ``signoff/pending``). ``comparator_offset`` and
       ``comparator_offset_shift`` still judge magnitudes, now read by a tested post script.
   * - R10
     - power_ecg fitted offset and gain through four PPG frames and the ECG frame together.
       The ECG frame's leverage is 0.31, so an error of 2.9 LSB in it alone would pass the
       2 LSB row.
     - medium
     - The ECG code is judged against the offset and gain fitted to the PPG frames of the
       same run, whose own residual is printed apart.
     - Row ``ecg_code_error``, ``test_power_ecg_judges_the_ecg_code_against_the_ppg_fit``
       (an ECG code 3 LSB off reads 3 LSB).
   * - R11
     - The bootstrap switch's two isolated p-wells are in no schematic, so a drawn switch
       fails LVS and their junctions are simulated nowhere.
     - high
     - Two isolbox instances in the schematic, and the input range stated as at most VDDA -
       0.08 V.
     - Open. The drawn switch has both isolated wells (11.8 by 6 um and 4.76 by 6 um), and
       the datasheet's operating conditions state the input range. Magic does not extract
       the kit's isolbox and signoff's LVS reads none in a schematic, so the wells'
       junctions are simulated nowhere and DRC alone checks them
       (``switch_isolated_wells`` in ``signoff/pending``, a tool item).
   * - R12
     - With VDDA at 1.32 V and the interface cells on a 1.08 V VDDD the comparator takes
       0.355 pJ a decision and 0.62 uA after deciding.
     - medium
     - VDDA and VDDD are one supply on separate pins within 50 mV, shown by a split-supply
       crossing.
     - ``make crossed-split`` runs the comparator and sampling-network benches with VDDD 50 mV
       above and below VDDA at slow_cold and fast_hot, checks the VDDD that each deck took,
       and ``doc/crossed_corners.rst`` records every figure, all met, on the signed-off
       comparator and switch.
   * - R13
     - The comparator noise is read at the first stage's outputs only. The second stage
       adds an estimated 0.1 to 0.4 mV referred to the input, against a row met by 2 %.
     - medium
     - The second stage's noise is referred through the first stage's gain at the decision
       and added, in the row and in the model.
     - Fixed. Counted so, 892.5 uV at fast_hot cut model SNDR to 54.9 dB. A weak-inversion
       input pair now gives 392.8 uV and 57.73 dB. A reset-phase step that flipped the SR
       latch had faked the earlier -23 mV offset. ``comparator_noise``, ``model_sndr``.
   * - R14
     - No wire load sits on any net between blocks, and nothing bounds the difference of
       the two top plates, 5 fF of which moves the mid-scale transition by 0.62 LSB.
     - medium
     - Estimated wire loads on every net between blocks, and a 0.8 fF budget on the
       difference.
     - Partly built. The own row top_plate_difference holds the model bench's difference
       of the two top-plate capacitances at 0.8 fF at every corner. The wire estimates
       stopped the ramp's mismatch sample 1 with "timestep too small", and with a shunt on
       every node the function run at fast_hot, so they are open (``wire_loads`` in
       ``signoff/pending``).
   * - R15
     - The droop bench holds the comparator in reset, so the input pair's gate current of
       0.33 nA in each decision is left out.
     - low
     - None: in a conversion both plates approach 0 V and the pair's gate currents cancel.
     - Met. The clocked bench's 0.579 LSB at fast_hot (branch comparator-resize) holds the
       plates at opposite full scale through ten decisions, not a conversion's droop.
       ``hold_droop``.
   * - R16
     - The model was compared with the transistors on held levels only, so the track
       bandwidth and the sampling instant's delay after TRACK_B never showed. The model
       sampled 5 ns after CLK with no track lag, 0.84 to 1.56 LSB off on the 250 kS/s sine.
     - medium
     - The model takes the sampling instant and the switch resistance from a block run of
       the sampling network at its corner, and the power_ppg sine is compared code for code
       with the model, with no second transistor run.
     - Own row ``power_ppg_agreement``,
       ``test_sampling_readings_give_the_delay_after_track_b``,
       ``test_model_holds_the_input_at_its_sampling_instant``.
   * - R17
     - The drawn array's units rise from 14.51 to 14.58 Cu across it with their wiring, and
       D1 and D0 lie 2 % and 5.7 % high, which costs 0.8 dB of model SNDR.
     - medium
     - Every unit's bottom-plate track given the same length and neighbours, and D1 and D0
       sized to their shares.
     - Open. On a branch, every unit track runs the full height and D1 and D0 are cut to
       their shares, and the extracted units agree within 0.027 %, with D3 to D0 within
       0.29 % of their shares. It does not land yet, because ``model_sigma_inl_ratio``
       would rise from 0.418 to 0.570: what shuffling cannot remove is mostly the sampling
       switch's signal-dependent pedestal, which the gradient had hidden. On the same
       branch the switch's sampling device is cut off from VIN before the boot capacitor's
       bottom plate collapses, which gives a ratio of 0.328 at tt, and both land once the
       drawn switch holds the new devices (``cdac_unit_tracks`` in ``signoff/pending``).
   * - R18
     - A reset synchroniser clocked by the frame timer, while the timer is cleared by the
       synchronised reset, never releases, and a dead logic's outputs are known zeros that
       the reset test passes.
     - high
     - The reset synchroniser runs from CLK through its own clock gate, the timer is
       released by RST_N directly, and the reset test also counts the cycles to the first
       DONE.
     - Own rows ``logic_reset_first_done_ppg`` and ``logic_reset_first_done_ecg`` (20 rising
       edges), ``test_a_logic_that_never_leaves_reset_fails``.
   * - R19
     - OpenSTA passes no clock through a flip-flop, so every ripple prescaler stage after
       the first is unclocked and its hold race is never timed.
     - medium
     - The prescaler's flip-flops are instantiated with a generated clock on each output,
       and the flow's report fails on any unclocked register or unconstrained endpoint.
     - Rows ``flow_setup_slack`` and ``flow_hold_slack``,
       ``test_an_unclocked_register_or_an_unconstrained_endpoint_fails``.
   * - R20
     - The first logic budgets were below the kit's floor. A timer counting 4 MHz edges
       costs at least 0.42 uW, so 2 kS/s cannot go below about 0.53 uW.
     - medium
     - Budgets of 8 uW at 250 kS/s and 1 uW at 2 kS/s.
     - Own rows ``logic_power_ppg`` and ``logic_power_ecg``, open. With the timer's
       prescaler at 0.91 uW stock, the 2 kS/s budget is not reached (see the design notes).
   * - R21
     - CI took 226 CPU minutes in 32 min 21 s, and the new benches would add about 40 CPU
       minutes.
     - medium
     - The split supply runs outside CI, and the agreement at speed reuses the power_ppg
       run instead of a second transistor run.
     - The CI times recorded in the README. The clean-clone runs of 26a3895 and 338d636
       took 23 min 21 s and 23 min 57 s, and that of 694161c 35 min 30 s with the same
       work, so ``ci_time`` is open in ``signoff/pending``.
   * - R22
     - The comparator cell is a two-stage design named strongarm_comparator, and its
       departure from the specification's single StrongARM is not stated.
     - low
     - Renamed, and the departure stated.
     - The cell is two_stage_comparator in every file, and the README's block table and the
       datasheet's block list state the departure, with its reason in the design notes.
   * - R23
     - Several figures that rows judge are computed in ngspice control code with no test
       (the offset search, the noise integration, the x512 scaling of settling and droop,
       D8 settling).
     - low
     - They move into tested post scripts, or their decks get known-answer cases.
     - Partly built. Settling and D8 settling are read by tested post scripts
       (``benches/settling.py``, ``benches/d8.py``), and the D8 band crossing is
       interpolated. The switch's and the comparator's own rows are read by
       ``benches/switch_alone.py`` and ``benches/comparator_alone.py``, and the offset search
       and the noise of both stages by ``benches/comparator.py``. The droop's scaling has a
       tested post script on branch comparator-resize only.
   * - R24
     - The comparator's sequence rows connect the plates through behavioural conductances,
       so the bench's source is not the real switch and array.
     - low
     - None in the comparator bench.
     - Every whole-circuit run compares each decision with the sign of the held top-plate
       difference on the real switches, array and comparator, and own rows hold the count
       at 0 (``ramp_wrong_decisions``, ``function_wrong_decisions``,
       ``power_ppg_wrong_decisions``, ``power_ecg_wrong_decisions``,
       ``agreement_wrong_decisions``, and ``ramp_unexplained_decisions_mismatch`` under
       mismatch).
   * - R25
     - The model's SNDR tone was -1 dBFS of the nominal 2.0 Vpp, which is -0.85 dBFS of the
       extracted 1.97 Vpp, and the analysis counted the fs/2 bin twice.
     - low
     - The tone is -1 dBFS of the full scale that the block runs give, and the fs/2 bin is
       counted once.
     - ``test_tone_amplitude_is_taken_from_the_measured_full_scale``,
       ``test_sndr_counts_the_half_rate_bin_once``.
   * - N1
     - The array's own configuration of kind analog was thought to fail its lock check.
     - none
     - Not a fault. A configuration that includes no locked limits keeps its own rows.
     - ``signoff/cdac_side.toml``, whose lock check passes with a note.
   * - S1
     - The comparator noise is a single figure at 0.5 V common mode, but D5 to D0 are
       decided below 0.04 V, where the PMOS pair has more overdrive and a shorter
       integration. At the slow corner that doubles the noise, and the model, fed the
       0.5 V figure, would pass an SNDR of 55.2 dB.
     - high
     - The 0.45 mV budget applies at 0 V. The comparator bench runs .noise at 0.5, 0.25
       and 0 V and the row takes the worst. The model must use the noise of each
       decision's common mode.
     - ``comparator`` bench, own row ``comparator_noise`` at every corner. The model
       takes the noise at each decision's common mode (``model`` bench).
   * - S2
     - With the top plate held at 0 V and the input at 1.0 V, the switch gate jumps to
       VIN + VDDA when tracking starts while the top plate charges with a 6.6 ns time
       constant, so gate to drain reaches about 2 V for several ns.
     - medium
     - The bootstrap bottom plate is pulled up through a weak device into a small
       capacitor, so the gate rises over 13 to 18 ns and the top plate follows it.
     - ``bootstrap`` bench, whose input steps from 0 V to 1.05 V between frames. Own
       row ``switch_device_voltage`` at every corner.
