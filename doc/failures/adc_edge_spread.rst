Sampling edge spread above 0.3 ps
=================================

What failed
   The adc bench times each sample's switch turn-off (the p-side gate falling to 0.45 V above the
   input) from the clk_in edge that launched it. Over each channel's 8 samples the spread is about
   1.2 ps at typ, against the 0.3 ps of the edge_spread row (typ, reltol 1e-4, schematic, with local
   copies of the comparator extended to eleven latches and of the sampling core with every block on
   vddc).

Cause
   Two things, neither of them supply ripple:

   - The trim bias settles from power-up with a time constant of about 10 ns. At typ channel B's
     second sample comes 4 ps late and its third 0.1 ps late. At slow_cold A's second sample is 3 ps
     late and B's third 0.5 ps. The bench now drops seven codes, so that both channels have settled.
   - Once settled, the phase that drives the switches (phia, phib) spread by 0.11 ps in a run at
     trtol 1, but the gate's own turn-off moves with the input. High codes turn off about 1.5 ps
     earlier than low codes, in both channels, at every level we timed the gate (0.45 V over the
     input, 0.6 V, and 0.2 or 0.5 V below its own high level). The mean vddc over the cycle before
     each edge moved by less than 0.05 mV between samples, which is under 0.05 ps at 0.85 ps/mV.
   - The time step limits what the bench resolves. With ``xtrtol=7`` the settled phase spread read
     0.6 to 0.7 ps (typ, reltol 1e-4, the logic's current drawn while the clock is high), and the
     per-sample delays of runs at reltol 1e-4 and 3e-4 differ by up to 0.5 ps. The 0.11 ps came
     from a run at trtol 1 with the logic's current drawn as a sine, which took about 1.5 times as
     long.

Fix
   The bench prints the phase spread beside the gate spread, so that the clock path and the switch
   can be told apart. The switch's input-dependent turn-off belongs to the sampling core and is
   open, and the row can only be judged with a tighter time step than the bench's runtime allows. At 11 MHz it is about 36 uV of error and at 24 MHz about -80 dBc, well inside the THD row,
   but the edge_spread row cannot pass while the gate moves with the input.

Second attempt
   After the comparator, bit latch and core changes, the clean-clone run gave 1.47 ps at typ,
   4.59 ps at slow, 5.30 ps at slow_cold and 2.63 ps at fast. Most of the larger figures are one
   sample each: the clock path's phase lands 4.4 ps late in one sample of channel A at slow_cold and
   4.0 ps early in one of channel B at slow, while the other samples stay within about 1 ps. The
   same deck at slow_cold, rerun by hand with xtrtol 1 and reltol 1e-4 (55 CPU-minutes, core before
   the skew changes), gave an edge spread of 1.14 ps, with the phase at the switch driver spreading
   by 0.87 ps in channel A and 1.16 ps in channel B and the gate following the phase within 0.2 ps.
   So the bench's step adds outliers, and the clock path itself still moves by about half a
   picosecond from sample to sample at slow_cold, which is over the row without the switch's own
   share. Its source is not found yet.


Third attempt
   We first separated the time step from the circuit, then looked at the switch and at the clock
   path at slow_cold. Every figure below comes from the adc bench's deck on the extracted core
   (merged fingers, ``make pex`` of commit c2d962e) with the schematic of every other block, and is
   the spread over each channel's 8 kept samples unless it says otherwise. Except for the rows
   marked as the bench, the deck's step settings were changed by hand for each run.

   Time step at typ. Three runs with very different step control agree with each other:

   ==============================================  ======  ======  =========  ==========
   Run at typ                                      A (ps)  B (ps)  phase A/B  Newton
                                                                   (ps)       iterations
   ==============================================  ======  ======  =========  ==========
   bench as it was (xtrtol 7, reltol 3e-4)         2.01    1.89    1.81/1.19  135 543
   xtrtol 1, reltol 1e-4                           1.02    0.96    0.08/0.09  343 631
   forced points every 2 ps, -30 to 1200 ps        1.01    0.92    0.12/0.10  304 568
   forced points, -20 to 100 and 820 to 1120 ps    1.15    1.17    0.58/0.71  194 033
   pacing at 50 GHz, -40 to 1160 ps                1.01    0.94    0.09/0.13  234 282
   pacing at 12.5 GHz, edges from 130 ns on        1.23    1.17    0.07/0.09  151 212
   bench now, pacing at 25 GHz, kept edges         1.02    0.98    0.09/0.13  165 017
   ==============================================  ======  ======  =========  ==========

   Windows are given from each sampling edge's clk_in edge. The windowed rows cover every
   sampling edge from 14.5 ns on unless they say otherwise, and the bench covers its 16 kept
   edges alone. Pacing at 50, 25 and 12.5 GHz holds the step near 1, 2 and 4 ps.

   - In the three converged runs (the second, third and fifth rows) the phase sits at 1029.26 to
     1029.45 ps and each sample's gate delay differs between runs by an offset of up to 0.1 ps
     that is common to all samples, plus under 0.05 ps of its own.
   - The bench's own step made the outliers. In its sample of channel A at 334.5 ns the clock
     buffer's output came 0.4 ps early and the trim's trip stage (o1) 2.1 ps early, and the
     phase 1.5 ps early.
     Forced points only at the two ends of the chain left the phase 1.1 ps early and 0.6 to
     0.7 ps wide, so the whole path from clk_in to the gate needs the short step.
   - Forced time points (a PWL source's breakpoints) restart the integration at first order
     after each one, so they cost three times the steps. A sine on a capacitor of its own, from a
     B source, sets no breakpoint and holds the step near 0.05 divided by its frequency wherever
     it runs.

   The bench now paces its 16 kept sampling edges at 25 GHz from 40 ps before each clk_in edge
   to 1.16 ns after it (1.70 ns at ss), and it fails if a kept sample was not launched on a paced
   edge or turned off after its window. At typ that reads 1.023 ps (A) and 0.977 ps (B), within
   0.06 ps of the converged runs, for 22% more Newton iterations and 26% more accepted time
   points. The run took 1163 s against 732 to 806 s for the unpaced deck, with other simulations
   sharing the machine, so its time per iteration is no fair measure (``signoff sim
   signoff/adc.toml adc --corner typ``, commit 5a6a1a9).

   The switch at typ. Once the step is short, the phase moves by under 0.13 ps and the whole
   spread is the switch's own. The gate's crossing follows the phase by 70.6 ps at the high end
   of the input and 71.6 ps at the low end, nearly quadratic in the input (0.97 and 0.94 ps from
   0.24 to 0.92 V, ``xtrtol=1`` run). A lean deck gives the same picture on the schematic. It
   holds one switch and the n-side switch as a second load on phi, driven by an inverter sized as
   the trim's output stage from a 50 ps ramp, with 65 fF on phi, the input held through 25 ohm,
   1.2 pF on each held plate, a 1 ps step and reltol 1e-5 (not committed). It gives 1.35 ps from
   0.25 to 0.95 V at typ and 1.77 ps at slow_cold. Low inputs turn off later for three reasons
   that add up:

   - The boosted gate starts higher over the input at low inputs (0.967 V over it at 0.25 V,
     0.940 V at 0.95 V), because the boot capacitor shares its charge with junctions that
     depend on the absolute level.
   - When phi falls, xoff pulls gp from the input up to vddc, and that swing couples through xtop
     into the gate and the boot capacitor. At 0.3 V the gate first rises by 58 mV, at 0.9 V by
     31 mV.
   - At low inputs the crossing at input + 0.45 V falls where the cascode xc is in triode, and the
     gate's slope there is 54 V/ns at 0.1 V against 66 V/ns at 0.7 V.

   Sizing changes on the lean deck, spread from 0.1 to 1.1 V at typ against 2.28 ps as drawn:

   =============================================  ============
   Change                                         Spread (ps)
   =============================================  ============
   xc twice as wide                               3.00
   xc 0.2 um long, 1.5 times as wide              3.62
   xp twice as wide                               1.99 (2.55 at slow_cold, 2.65 as drawn)
   xp four times as wide                          2.47
   xp and the hold inverter twice as wide         2.96
   xtop half as wide                              2.21
   xoff a quarter as wide                         2.32
   =============================================  ============

   None of them comes near the 0.3 ps of the row, and the best saves 0.1 ps at slow_cold, so
   ``circuit/boot_switch.sp`` and the layout are unchanged and the soa and thd benches were not
   rerun.

   The clock path at slow_cold. Here the phase itself moves, and it does not converge:

   ================================================  ======  ======  =========
   Run at slow_cold                                  A (ps)  B (ps)  phase A/B
                                                                     (ps)
   ================================================  ======  ======  =========
   bench as it was                                   8.61    4.56    8.34/4.41
   xtrtol 1, reltol 1e-4                             2.39    0.57    2.28/0.33
   pacing at 50 GHz, -40 to 1700 ps, from 130 ns on  2.03    7.68    2.14/7.62
   forced points every 2 ps, same windows            2.74    3.01    2.57/2.87
   bench now (commit 5a6a1a9)                        2.48    7.68    2.54/7.50
   ================================================  ======  ======  =========

   The bench now takes 34% more Newton iterations at slow_cold (174 425 against 130 319). In
   every run the gate follows the phase within 0.21 to 0.37 ps, less than the lean deck's
   switch alone would give, which we have not explained.

   The phase's mean differs by 4 ps between the reltol 1e-4 run and the others, and the
   outlying samples move from run to run. The retimer explains it. In the paced run the track
   request falls at the retimer about 520 ps before the clk_in edge. The
   master's node b crosses half supply 70 ps before that edge, about 200 ps before clkr rises,
   and is still moving when the slave opens, so q falls only 430 ps after clkr and follows the
   request's arrival with a gain of 0.61 to 0.67. The request's arrival moves by about 3 ps from
   sample to sample, and by 11 ps in the sample of channel B that put its phase 7 ps early.
   Whether that comes from the step or from vdd, which the request's logic buffer shares with
   the channels, is not settled. Either way the retimer carries it into the phase, which is the
   clock path's movement that the second attempt could not place.

   A lean deck on the extracted core at slow_cold confirms it (the skew bench's loads and
   request buffers, request for A moved against clk_in edge 3, step 1 ps, reltol 1e-4, not
   committed):

   ==========================================  ==========================  ====================
   Request falls before the clk_in edge (ps)   q falls after it (ps)       phia falls after it
                                                                           (ps)
   ==========================================  ==========================  ====================
   1138                                        527.2                       1454.7
   940                                         527.1                       1455.4
   710                                         529.8                       1460.5
   592                                         549.7                       1487.1
   529                                         588.6                       1538.8
   508                                         612.7                       1571.0
   487                                         646.0                       1615.9
   426                                         853.1                       1895.5
   ==========================================  ==========================  ====================

   The drawn retimer needs the request 700 ps or more before the clk_in edge at slow_cold, and in
   the whole macro it gets about 520 ps, where phia moves by 0.8 to 1.5 ps for each picosecond
   of the request. The schematic retimer alone, on one supply with the clock buffer, is about
   160 ps faster from clk_in to q and gives the same q for any lead from 895 to 445 ps, so only
   the drawn retimer shows it.

The bench at every corner
   The paced bench of commit 5a6a1a9 (``signoff sim signoff/adc.toml adc --corner CORNER``) gives:

   =========  ======  ======  =========  ===============================
   Corner     A (ps)  B (ps)  phase A/B  gate after clk_in (ps)
                              (ps)
   =========  ======  ======  =========  ===============================
   typ        1.02    0.98    0.09/0.13  1100
   slow       0.78    5.68    0.41/5.40  1657
   slow_cold  2.48    7.68    2.54/7.50  1608
   fast       1.48    1.44    0.05/0.06  806
   =========  ======  ======  =========  ===============================

   At fast the phase holds within 0.06 ps and the spread is the switch's alone, larger than at
   typ. At slow the gate falls 1657 ps after the clk_in edge, 18 ps inside the ss window's end
   at 1.70 ns, and channel B's phase moves by 5.4 ps as at slow_cold.

Conclusion of the third attempt
   The row stays missed. At typ the bench now reads the edge to about 0.05 ps, and the spread of
   1.02 ps is the switch's input-dependent turn-off. At slow_cold the retimer's setup is not met
   in the whole macro, so the sampling edge follows the track request's arrival and no step
   setting gives the same samples twice. The next step is the retimer's setup: either the logic
   raises the track request earlier or the master settles faster, so that q depends on the clock
   edge alone. Only after that can the switch's own share be judged at the slow corners.

After the retimer's fix
   The master's input gate of the retimer is now 4 um wide (``retimer_setup_drawn.rst``), and the
   paced windows end 1.20 ns after the clk_in edge at typ and fast and 1.76 ns at ss, where the
   gate at slow had come within 18 ps of the old window's end. The
   clean-clone CI run of commit 8c16ded (paced bench, extracted core, schematic of every other
   block) gives:

   =========  ======  ======  =========
   Corner     A (ps)  B (ps)  phase A/B
                              (ps)
   =========  ======  ======  =========
   typ        1.00    0.98    0.10/0.08
   slow       0.65    0.55    0.18/0.13
   slow_cold  0.21    0.22    0.16/0.20
   fast       1.42    1.41    0.10/0.04
   =========  ======  ======  =========

   The row is met at slow_cold and missed at the other three corners, where the clock path holds
   within 0.2 ps and the spread is the switch's input-dependent turn-off. It stays in
   signoff/pending with these figures after three attempts.
