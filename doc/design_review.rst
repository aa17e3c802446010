Design review
=============

The plan was read before any design work by reviewers who had no part in it and were given only the
specification and the plan. A second reading of the plan added cases C1 to C4. The first whole
circuit was then read block by block in the same way (F1 to F9 and the minor points MF1 to MF9),
and the plan repaired after it was read once more by a reviewer given only the specification and
the repaired plan (P1 to P5). That reading is the review of the architecture change that brought
eleven decisions with sub-binary weights, a reference pin for each channel and the clock path's own
supply pin. The converter with its sampling core drawn and extracted was read in three parts (the
drawn core, the conversion path, and the benches with their rows and CI), which gave G1 to G7 and
the minor points MG1 to MG5, and the plan with those fixes folded in was read once more by hand
against its budgets (H1 to H5).

Each row names the failing case, its severity, the fix, and the test or run that covers it now or
the part of the plan that will. "Planned" means the covering part is not built yet and stands in
``signoff/pending``.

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
     - comparator bench (resolve_ns to the bit latch, and hold_errors over two whole conversions
       with the logic's control timing); adc bench with Liberty bridge delays at each corner; the
       flow's port delays (planned).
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
     - 78 pF on each channel's own reference pin, below that band, sized against the bench's 5 ohm
       and 1 nH.
     - Settling bench row ``reference_error`` (at most 0.25 LSB at every corner).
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
   * - F1
     - With mismatch the comparator's offset moves with common mode by 10.8 mV median and 30 mV
       worst between decision 1 and the later decisions, and a binary DAC has no redundancy, so a
       third of parts fall below the SNDR row in a behavioural estimate.
     - serious
     - Eleven decisions and ten sub-binary weights within the same 512 units a side; the
       comparator's offset change over the decisions' common modes held to its share of each
       decision's redundancy.
     - Weights 236, 126, 68, 37, 20, 11, 6, 4, 2, 1 (``tools/gen_capdac.py``), leaving 40, 24, 14,
       8, 5, 3 and 2 units after decisions 1 to 7; code assembly in ``tests/test_logic.py``;
       comparator rows ``comparator_offset_change`` and ``comparator_late_offset`` over 20 mismatch
       samples; the SNDR row (planned with the model).
   * - F2
     - One vref for both channels puts A's reset charge into B's decisions 4 and 5 (-3.65 mV at
       typ through 5 ohm and 1 nH), up to 2.2 LSB of residue error.
     - serious
     - A reference pin and decap for each channel, each fed from the one source through its own
       5 ohm and 1 nH.
     - ``vref_a`` and ``vref_b`` in ``circuit/oloroso.sp``; settling bench row ``reference_error``
       (at most 0.25 LSB, every corner).
   * - F3
     - The sampling edge moves 0.85 ps/mV (typ) to 1.94 ps/mV (slow_cold) with the shared supply,
       which also carries the comparators, drivers and logic, so code-dependent ripple becomes
       timing error.
     - serious
     - The clock path on its own pin vddc with on-macro decoupling; every supply pin through
       1 nH and 0.5 ohm in the adc bench; the logic's current drawn from its estimate.
     - ``vddc`` in ``circuit/sampling_core.sp``; the adc bench feeds every supply through 1 nH and
       0.5 ohm and draws the logic's estimated current; row ``edge_spread`` (at most 0.3 ps, every
       corner).
   * - F4
     - The thd bench's late read was not at decision 10, and its DAC never switched.
     - serious
     - Bottom plates driven through each sample's own conversion sequence by the real drivers;
       reads at the edge, at decision 10 and after the plates return to vref.
     - thd bench (``benches/thd.py``): THD at the edge and after the conversion, the residue at
       decision 10 and the charge lost, printed at slow and slow_cold.
   * - F5
     - The isolated wells could not hold their devices (the cascode's inner well 3.9 by 1.9 um for
       24 um of width), so layout could not follow the netlist.
     - serious
     - Each isolbox sized from a trial placement of what it holds, then the soa bench rerun.
     - Isolboxes as drawn (14.59 by 8.90 um and 10.35 by 11.90 um) in the schematic; soa bench on
       the extracted core at every corner (``switch_soa``); DRC of the drawn core. The isolbox is
       left out of the LVS and extraction view (``doc/failures/core_isolbox_lvs.rst``).
   * - F6
     - At slow_cold the MSB step left 0.94 mV at the next decision through weak PMOS holders.
     - serious
     - Wider holders, and redundancy for what the early steps leave.
     - Settling bench rows ``dac_settling`` (decisions 2 to 7) and ``dac_settling_late`` (decisions
       8 to 11) at every corner.
   * - F7
     - The adc bench divided its gain guess out twice, so an ideal converter printed 0.970.
     - serious
     - Fit against the applied amplitude; a span row (gain at least 0.97).
     - The adc bench fits against the applied amplitude; row ``span`` (gain at least 0.97, every
       corner); ``tests/test_sinefit.py`` with a known span.
   * - F8
     - Sixteen codes and a 1 LSB rms limit pass a 7 LSB mid-scale dead band 96% of the time.
     - serious
     - Linearity under mismatch shown by the block benches with samples and the model's SNDR row;
       the adc bench prints its largest residual.
     - The adc bench prints its largest residual; the comparator, settling and capacitor-weight
       benches run mismatch samples; the SNDR row (planned with the model).
   * - F9
     - CI ran 341 CPU-minutes, about three hours on a 2-core machine.
     - serious
     - Each bench given a budget; the adc bench at most 15 CPU-minutes a corner; the comparator's
       mismatch samples in a short offset run; the whole run under 200 CPU-minutes.
     - Bench times in the README, from the whole run.
   * - P1
     - Each decision's redundancy was booked several times over (a 23 LSB code error at
       decision 2, slow_cold).
     - serious
     - Each decision's redundancy spent once: 0.3 offset change, 0.4 DAC error, 0.1 reference,
       the rest noise at 4 sigma, the sum under 0.9.
     - Settling bench row ``decision_budget`` (the sum under 0.9 of redundancy, decisions 1 to 7)
       beside the comparator's ``comparator_offset_change`` and ``comparator_noise``.
   * - P2
     - Decisions 8 to 10 have no redundancy, so a ratio to it divides by zero.
     - serious
     - The ratio runs over decisions 1 to 7; decisions 8 to 11 share an absolute 0.5 LSB.
     - ``comparator_late_offset`` (0.15 LSB), ``dac_settling_late`` (0.2 LSB), the reference's 0.1
       LSB inside ``reference_error``.
   * - P3
     - The trim's damped stop can leave 1.67 codes of skew (-61.9 dBc with a 5 ps step).
     - serious
     - One last undamped move of round(-dT/gain) and a last estimate.
     - planned with the model and the procedure's closed-loop tests.
   * - P4
     - The plan's own bench times added to 242 to 298 CPU-minutes.
     - serious
     - A budget for each bench adding to about 181; each planted fault aimed at a row that runs
       once.
     - Bench times in the README against the budget; the comparator fault reruns one short bench.
   * - P5
     - The delay trim's bias resistor hung on vdd while the node it discharges is on vddc.
     - serious
     - The resistor and the diode on vddc.
     - ``circuit/trim_bias.sp`` on ``vddc``; the adc bench's ``edge_spread`` row.
   * - MF1
     - The comparator bench resolved one decision after power-up, so memory after an opposite
       decision was never tried, and its 60 ohm input hid kickback onto floating top plates.
     - minor
     - Each sign tried after the opposite decision, the inputs on the DAC's capacitance.
     - Comparator bench: every case after a first decision of the opposite sign, the inputs floating
       on DAC-sized capacitors.
   * - MF2
     - sampling_core.sp held six subcircuits.
     - minor
     - One file for each sub-block.
     - ``circuit/sampling_core.sp`` includes one file for each sub-block.
   * - MF3
     - Mirror copies in the trim bias had other lengths than their references.
     - minor
     - Copies take their references' lengths.
     - ``circuit/trim_bias.sp``, copies at the diode's length.
   * - MF4
     - The trim bias's noise (58 uV rms on vbn) is about 0.3 to 0.4 ps rms on the edge.
     - minor
     - Carried into the model's clock noise.
     - planned with the model.
   * - MF5
     - No wire load on the trim node, the switch gates, the four switches' inputs or the bias
       lines.
     - minor
     - Loads added on the schematic, then taken from the extracted core.
     - Wire loads were added on the schematic and left the block when it was drawn; the extracted
       netlist carries them.
   * - MF6
     - The trim step at slow_cold had little margin, and extraction adds capacitance to the
       trim node.
     - minor
     - The trim rows run on the extracted core.
     - The trim rows run on the extracted core; ``signoff/core.toml`` (edges bench).
   * - MF7
     - Channel offset mismatch gives an fs/2 tone near -38 dBc.
     - minor
     - The SNDR row excludes it; the datasheet states it.
     - planned with the datasheet.
   * - MF8
     - sinefit's rms divided by n rather than n - 3.
     - minor
     - Divided by n - 3.
     - ``oloroso/sinefit.py``; ``tests/test_sinefit.py``.
   * - MF9
     - A broadband record's refusal named a dominant tone picked from one random line, and a
       string inside a list was taken as a code.
     - minor
     - A record whose strongest tone holds under a quarter of its power is refused as having no
       dominant tone, and a record holding anything but numbers is refused.
     - ``tests/test_skew.py`` refusal cases ``white_noise_4lsb``, ``white_noise_40lsb`` and
       ``text_among_codes``.
   * - G1
     - Channel A reached every shared pin through 575 um of 0.3 um Metal4 with single vias. With
       resistance extracted the switch gates' A - B difference was +140.9 ps (typ, code 32), against
       -1.6 ps capacitance-only, and A's input straps added 183 to 232 ps of track lag.
     - serious
     - Every shared pin on the mirror axis, each channel fed by its own mirrored strap, wide and
       with via arrays, each channel's own vddc decoupling beside it.
     - ``make rc`` (outside CI): the edges bench on the core extracted with resistance, A - B
       beside the capacitance-only figure, and each switch's input resistance
       (``doc/sampling_core_layout.rst``); the edges bench in CI.
   * - G2
     - The wells' junctions were in no simulation (70 to 93 fF on each bootstrap node), and the
       schematic stand-in named by the 'tool:' row did not run.
     - serious
     - ``make pex`` also writes the wells view, the merged extracted core with the isolbox lines
       added back at their drawn sizes, a cell of its own.
     - ``switch_soa`` on the wells view alone at every corner; ``thd_wells``, ``held_drift`` and
       ``held_drift_late`` at slow and slow_cold; ``tests/test_wells_view.py`` (the drawn wells
       against the schematic's sizes).
   * - G3
     - The span was 1.52 Vpp (gain 1.049 to 1.054), and the span row (gain at least 0.97) could not
       fail; the settling and capdac_weights benches booked 25 fF.
     - serious
     - A span row of gain at most 1.031 and a row on the two channels' Cp; the real top-plate load
       in the settling and capdac_weights benches; the comparator's input capacitance printed.
     - ``span_max`` and ``cp_match`` (adc bench, every corner); ``comparator.cin_ff``; the settling
       and capdac_weights benches carry a comparator core and the extracted switch and wiring.
       ``span_max`` is missed (gain 1.067 to 1.077 in the clean-clone run of 79b3403): the
       comparator holds 42 fF a side after three recorded attempts, and the feedthrough copies
       add about 10 fF (``doc/failures/comparator_input_capacitance.rst``), and the larger unit
       that would hold it is not built.
   * - G4
     - The moving input coupled onto the held plates (4.45 and 4.18 fF of wiring), 1.9 LSB from
       decision 8 at 24 MHz, and no budget term held it.
     - serious
     - Cross-coupled off dummies and shielded stubs; the drift booked like the reference error.
     - ``held_drift`` (0.1 of redundancy, decisions 1 to 7) and ``held_drift_late`` (0.15 LSB),
       thd bench on the wells view; both missed until the dummies are drawn
       (``doc/failures/held_input_drift.rst``).
   * - G5
     - The 1.14 um capdac unit has 1.2996 um2, under the 1.30 um2 of MIM.f.
     - serious
     - A 1.15 um unit; the generator refuses a smaller one.
     - ``tools/gen_capdac.py``; ``tests/test_logic.py::test_generator_refuses_a_unit_under_the_mim_area``.
   * - G6
     - The comparator's noise estimate left out the kT/C left on its integrating nodes at reset.
     - serious
     - The reset kT/C of dq and di, with capacitances and the preamp's gain at latch takeover
       from simulation, added to the .noise estimate.
     - ``comparator_noise`` (276 to 284 uV with the reset noise, comparator bench at every
       corner); ``doc/failures/comparator_reset_noise.rst``.
   * - G7
     - CI took 230.6 CPU-minutes, not the 181 that the README stated, and the core was drawn and
       extracted twice.
     - serious
     - .ci/run prints its own wall time and CPU-minutes; the core is built once; the comparator
       fault aims at a row at typical alone.
     - The closing line of ``.ci/run``; ``comparator_resolve_typ`` as the fault's row; the
       Makefile's file targets for the core.
   * - MG1
     - The skew before trim is judged on the merged netlist, whose one width offset per device is
       pessimistic, on 20 samples.
     - minor
     - None yet; the skew row and its samples move to the model bench's runs.
     - ``edge_skew``; planned with the model bench.
   * - MG2
     - The layout note quoted an old skew sigma, and the layout picture had no scale, block names
       or pins.
     - minor
     - Figures from the run that made them; a labelled picture.
     - ``doc/sampling_core_layout.rst`` and its picture.
   * - MG3
     - The comparator fault reran the resolve row at four corners.
     - minor
     - A project row at typical alone with the locked limit.
     - ``comparator_resolve_typ``.
   * - MG4
     - ``make crossed`` ignored each run's exit status, and .ci/run did not check for patch.
     - minor
     - The target fails on a failed run; .ci/run installs make and patch if missing and checks
       every tool it calls.
     - ``make crossed`` (``doc/crossed_corners.rst``); ``.ci/run``.
   * - MG5
     - The procedure still stops on a damped move.
     - minor
     - One last undamped move (P3).
     - planned with the production command line.
   * - H1
     - The booked shares of decisions 1 to 7 added up to 0.9 before noise, 1.28 of redundancy at
       decision 7.
     - serious
     - DAC and reference errors enter as measured; offset change 0.3, coupling 0.1 and 4 sigma of
       300 uV as booked.
     - ``decision_budget`` (0.784 to 0.785 at every corner, settling bench).
   * - H2
     - The rows of decisions 8 to 11 spent 0.75 LSB against their 0.5.
     - serious
     - Offset change 0.1, DAC error 0.15, reference error 0.1 and coupling 0.15 LSB.
     - ``comparator_late_offset`` (0.1 LSB), ``dac_settling_late`` (0.15 LSB),
       ``reference_error_late`` (0.1 LSB), ``held_drift_late`` (0.15 LSB).
   * - H3
     - The feedthrough dummies and shields spend part of the 33 fF Cp budget.
     - serious
     - Cp counts them.
     - ``span_max`` reads the whole Cp from the converter's gain.
   * - H4
     - Smaller input pairs alone cannot hold the 300 uV noise row.
     - serious
     - Shorter pairs, more preamp gain, or a larger unit.
     - ``comparator_noise``, ``comparator_resolve``, ``span_max``; the three attempts in
       ``doc/failures/comparator_input_capacitance.rst``.
   * - H5
     - The CPU table added up to 201, not 190.
     - serious
     - soa on the wells view only; skew and capdac weights from the model bench's runs.
     - The closing line of ``.ci/run``; skew and weights planned with the model bench.
   * - D1
     - The README let dvalid mark the two unsampled codes after reset, and gave one offset draw of
       20 samples as the offset.
     - minor
     - The Frame section says to discard them; the offset row gives its 95% interval.
     - README.
