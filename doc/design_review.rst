Design review
=============

The plan was read before any design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added cases C1 to C4. Each row names the
failing case, its severity, the fix, and the test or run that covers it now or the part of the plan
that will. "Planned" means the covering part is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At 24 MHz the 25-tap differentiator gives about half the ideal slope, so dT reads about 2x
       high and a fixed-gain trim loop swings or rails.
     - serious
     - R'(Ts) corrected by the differentiator's response weighted by the record's own spectrum;
       secant loop gain, 0.6 damping, stop under one code, failure on a rail or two sign changes.
     - ``tests/test_skew.py`` (24 MHz, both signs), ``tests/test_trim.py`` (closed loop, 2.0 and
       4.5 ps steps from +-65 ps); the image row once the model exists (planned).
   * - R2
     - With a vdd/2 swing the trim step spreads 2.2x over corners, so either the step or the range
       fails at one end.
     - serious
     - Starving NMOS mirrored from an NMOS diode and rppd; the next stage trips near Vgs,n, so the
       step follows R*C.
     - trim bench at every corner on the schematic (step_ps per corner gives the slow_cold to fast
       ratio); extracted rows planned with the layout.
   * - R3
     - Top-plate parasitic shrinks the span below 1.6 Vpp, so codes against an ideal quantizer are
       off by 12 to 15 LSB rms.
     - serious
     - Span stated as 1.6 Vpp x Ct/(Ct+Cp); test sines at -1 dBFS of the span; code error is the
       residual of a three-parameter sine fit; gain printed beside it.
     - adc bench (code_error_lsb and gain).
   * - R4
     - A bit loop through standard cells takes 2.58 ns at slow_cold against a 2.5 ns cycle.
     - serious
     - Per-bit transistor latches chosen by the one-hot pointer drive the DAC drivers directly; the
       latch listens only while the clock is high; bridge delays follow the kit's Liberty.
     - comparator bench (resolve_ns to the bit latch); adc bench with Liberty bridge delays at each
       corner; the flow's port delays (planned).
   * - R5
     - The estimator accepts a constant record (0/0) and records near fs/4.
     - serious
     - Refusals for non-finite values, codes out of range, low signal power, a record too short for
       its dominant frequency, and a dT spread between segments above 1 ps.
     - ``tests/test_skew.py`` refusal cases.
   * - R6
     - The bootstrapped switch puts 2.2 V gate to bulk and drain to source on its devices at fast.
     - serious
     - Cascoded pull-down; the main switch in an isolated p-well; every terminal pair within 1.6 V
       with a 1.1 V input peak.
     - soa bench at every corner (vmax_v, a project row).
   * - R7
     - The power row sees only the transistors, since d_cosim logic draws no current.
     - serious
     - The adc bench adds the logic's power from OpenSTA on the flow's netlist; the row stays
       pending until then.
     - planned (power row pending); the adc bench prints the transistors' part.
   * - R8
     - CI runs over its time with full sweeps in the model's block runs.
     - serious
     - Lean block runs for the model; the 64-code sweep stays in the trim bench.
     - bench times recorded in the README.
   * - M1
     - At slow_cold the comparator is weakest near 0.55 V input common mode.
     - minor
     - The resolve sweep adds 0.50 to 0.56 V by 0.02 V.
     - comparator bench.
   * - M2
     - Decision 1 and later decisions run on different input pairs, so their offset difference
       leaves a dead band at mid-scale.
     - minor
     - The model carries each channel's offset at each common mode.
     - planned (model).
   * - M3
     - A vref decap between about 120 and 285 pF leaves more than 0.4 mV at the next decision.
     - minor
     - 39 pF a channel, below that band, sized against the bench's 5 ohm and 1 nH.
     - Only indirectly: the adc bench feeds vref through 5 ohm and 1 nH, and its code error holds
       at every corner. The droop at the next decision is not measured by any bench yet.
   * - M4
     - A late decision must leave a defined bit, never the previous one.
     - minor
     - The bit latch listens only while the clock is high and is cleared after each conversion.
     - comparator bench; C1 below.
   * - C1
     - At slow_cold a near-zero residue can miss the latch window of decision 1; both MSB plates
       stay at vref and, with the bit read as 0, dout lands near 256 instead of 511 or 512.
     - serious
     - The logic reads both sides of every bit latch and counts an undecided bit at half its
       weight, which matches the unmoved DAC. Late decisions in the model are planned with it.
     - ``tests/test_logic.py`` (decisions 1, 2, 5 and 10 left undecided, codes checked against an
       ideal converter); the model's late decisions are planned.
   * - C2
     - With the switch's isolated well tied to the input, a plate held at 0.2 V sees the well-to-
       drain junction forward biased once the input rises to 1.0 V before decision 8.
     - serious
     - The well follows the input only while tracking and is pulled to vss for the hold.
     - thd bench reads every held sample at the sampling edge and again 22.5 ns later, at
       decision 10, and prints the worse of the two.
   * - C3
     - The model's comparator noise and track lag R(x)*C come from the budget, not from a run,
       so a noisy comparator or a channel's bandwidth mismatch would not reach the SNDR and
       image rows.
     - serious
     - The model's block runs add a .noise estimate of the comparator and clock path, and each
       channel's switch resistance against input level, at each corner and sample.
     - planned with the model (listed in ``signoff/pending``).
   * - C4
     - Terminal voltages of the bootstrapped switch were checked only at 1.08 V, while the boosted
       gate is highest at fast with 1.32 V.
     - serious
     - A separate soa bench with a 1.1 V input peak through both switching edges, at every corner.
     - soa bench, project row ``switch_soa`` (vmax_v at most 1.6 V) at every corner.
