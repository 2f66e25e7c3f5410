Design review
=============

The plan was reviewed before any design work, and again by a second reading of the plan
and the specification. Each finding below was worked as a concrete case. The table keeps
the failing case, its severity, the fix, and the bench, test or open item that covers it.
Open items are keys of ``signoff/pending``.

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
     - Not built yet: ``model``.
   * - R3
     - A unit capacitance measured on cdac_side alone misses 10 to 20 fF of comparator
       and switch capacitance, which moves the model's end codes by 2 to 5 LSB against
       the transistors.
     - high
     - The charge measurement holds the whole top-plate network, both switches open and
       the comparator in reset, at the common modes of the conversion.
     - Not built yet: ``model`` and ``agreement``.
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
       part is not built yet (``model``).
   * - S2
     - With the top plate held at 0 V and the input at 1.0 V, the switch gate jumps to
       VIN + VDDA when tracking starts while the top plate charges with a 6.6 ns time
       constant, so gate to drain reaches about 2 V for several ns.
     - medium
     - The bootstrap bottom plate is pulled up through a weak device into a small
       capacitor, so the gate rises over 13 to 18 ns and the top plate follows it.
     - ``bootstrap`` bench, whose input steps from 0 V to 1.05 V between frames. Own
       row ``switch_device_voltage`` at every corner.
