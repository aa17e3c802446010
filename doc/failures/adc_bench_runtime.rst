Whole-macro bench too slow for CI
=================================

What failed
   The first adc bench took 36 to 42 CPU-minutes a corner, against the 15 of the bench's budget.

Cause
   Device loading takes nearly all of the time. In the first 40 ns of a typical run, 127 of 148 s
   went to loading devices, 9 s to factoring, and KLU saved only 9%. The whole macro now holds 841
   MOS, of which 484 sit in the 22 bit latches of our local copy of the comparator extended to
   eleven latches. Every accepted time point needs about 4.7 Newton iterations and a quarter of the
   time points are rejected by the truncation error. Codes stay only after the trim bias has
   settled from power-up, which takes about 120 ns at slow_cold.

Fix
   Each step below was measured at typ on the schematic, on this machine with other simulations
   running, so CPU times carry about 20% of load noise.

   - ``set xtrtol=7`` keeps the normal truncation tolerance for the logic's bridges. With a reference
     pin a channel, a run at trtol 1 gave the same 20 codes as one at ``xtrtol=7``. The outlier that
     first cast doubt on it came from the shared reference (``adc_shared_reference_outlier.rst``).
   - reltol 3e-4 in place of 1e-4 gave the same 16 codes in 0.71 of the CPU time (1094 s against
     1531 s for the whole 500 ns run). reltol 1e-3 took 534 s for 400 ns but moved 7 of 17 codes by
     one LSB, shifted the sampling edge by 10 ps, left one edge 8 ps off and raised the code error
     from 0.36 to 0.54 LSB, so it was dropped.
   - Only the written vectors are saved, where ngspice keeps every node at every step by default.
   - Each logic output drives one inverter behind an inverting bridge, 56 MOS fewer than two
     inverters each.
   - The logic's current estimate is drawn with the clock source's own edges, so it sets no
     breakpoints of its own. KLU made no difference in time points and is kept.

Open point
   A whole run now takes 1094 s at typ, 1076 s at slow_cold, 1115 s at slow and 1223 s at fast
   (18 to 20 CPU-minutes), still
   over the budget. The 22 bit latches are 58% of the MOS, so a leaner latch is the largest lever
   left. A faster settling of the trim bias would save up to 100 ns of the 500 ns run.
   A 13-MOS latch later saved nothing that a whole run shows, and removing all four keepers of
   every latch saved 7%, so their device count is not the lever (``adc_bench_bit_latch.rst``).

Drawn core
   Once the sampling core was simulated as extracted, the adc, trim and thd benches took 22 to 27
   CPU-minutes a run in the clean-clone CI run, and CI as a whole 258 CPU-minutes. Magic writes
   every finger as its own transistor, so the extracted core held 574 MOS where the schematic has
   201 instances. ``make pex`` now merges the fingers of each device (same gate, bulk, model, w and
   l, and the same drain and source nets in either order) into one instance with m, which leaves
   284. The kit's subcircuit multiplies every current, charge and junction by m, so the merge is
   exact for the nominal models. Its mismatch draw scales the threshold and mobility terms by
   1/sqrt(m w l), as the separate fingers add up to, and draws one width offset for all of them,
   which is the more pessimistic. signoff matches the merged netlist to the schematic like its own.

   Measured on this machine with four other simulations running (user seconds, ``signoff sim``
   of commit e0561e1 for the separate fingers and 3036f9e for the merged ones):

   =====================  ========  ======  ================================
   bench, corner          separate  merged  figures
   =====================  ========  ======  ================================
   adc, typ               1043      788     the same 16 codes
   thd, slow              1118      639     THD -78.10 and -78.35 dBc
   trim, typ, 4 codes     61        34      delays within 0.25 ps
   =====================  ========  ======  ================================

   The trim and thd benches then moved to reltol 3e-4. At typ the trim range moved by 0.1 ps, the
   largest step by 0.02 ps and the skew at code 32 by 0.2 ps, and THD at slow by 0.3 dB, at 0.7
   of the time. A trapezoidal integration of the adc bench was 22% faster but moved the clock
   path's phase by 1.0 to 1.8 ps from sample to sample against gear, so it was dropped.

   The sine was fitted on the dvalid crossings, which the time step moves by up to 4 ps. The
   separate and merged runs above gave the same codes and code errors of 0.362 and 0.392 LSB for
   that reason alone. The fit now takes the launching clock edges, which gives 0.368 LSB for both.

   With the step pacing of the edge-spread row (``adc_edge_spread.rst``) the adc bench took 28.5
   to 30.0 minutes a corner in the clean-clone CI run of commit 1bf370a, with eight simulations
   at a time, and the whole ``.ci/run`` 34 minutes and 181 CPU-minutes.
