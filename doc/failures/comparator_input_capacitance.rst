Comparator input capacitance over its share of the top-plate budget
===================================================================

What failed
   Cp must stay under 3% of Ct, which is 33 fF a side with the 1.15 um unit (Ct about 1110 fF).
   The switch, its feedthrough dummies, the wiring and the shields take about 10 fF, so the
   comparator may hold about 22 fF a side in either clock phase. The comparator of 56b4e7d holds
   46.5 to 47.4 fF with clk low and 103 to 129 fF with clk high.

How it is measured
   The comparator bench prints cin_low_ff, cin_high_ff and cin_ff, the larger of the two. Each comes
   from the core alone with ideal inputs 10 mV apart at 0.2, 0.4 and 0.6 V. Each input steps by
   20 mV in 100 ps, once 5 ns into a high phase and once 3 ns into the following low phase, and
   the charge its source delivers over 0.3 ns, less the drift read before and after the step, is
   divided by the step. A step whose drift carries more than half its charge fails the run, because
   the comparator had not settled. The clk high figure is the decided comparator, whose input pairs
   sit in triode.

   The adc bench's gain of 1.0499 at typ matches the clk low figure. 46.9 fF and about 9 fF of
   switch and wiring on 1110 fF give 1.050, because the gate charge that a high phase takes is
   returned when the comparator resets, before the next decision. With the kept design below
   (42.3 fF) the adc bench gave 1.046 at typ, as the same sum predicts (``signoff sim
   signoff/adc.toml adc --corner typ`` of b55b486, core extracted).

Attempts
   The figures are from the bench's own functions at slow, run outside signoff, schematic.

   1. Shorter pairs at the same width on the design of 56b4e7d, PMOS 25/0.13 um and NMOS
      14/0.13 um: 37.7 fF clk low and 55.7 fF clk high, noise 304 uV (272 uV of preamp noise and
      136 uV of reset noise) and resolve 0.970 ns. At slow_cold the 0.5 V decision took 1.061 ns,
      because the short NMOS pair is weaker near 0.5 V.
   2. Pairs sized for the budget on the design of 81540bd, PMOS 8/0.13 um and NMOS 4/0.35 um:
      12.8 fF clk low and 27.2 fF clk high, resolve 0.857 ns, and noise 433 uV (419 uV of preamp
      noise in the NMOS path, and 424 uV in the PMOS path).
   3. Attempt 2 with more gain ahead of the latch from longer integrations, 24 fF of MIM on each
      dq node and 13.5 fF on each di node: noise 370 uV and resolve 0.987 ns. Narrower tails on top
      (2 um in place of 3 um) gave 360 uV and 1.070 ns. The gain where the latch lets go fell from
      2.9 to 2.5, because the clocked latch takes over after a fixed time whatever the capacitance.

   Tails pulled to the rails in reset (ptail to vss, ntail to vdd) on the design of 81540bd raised
   the clk low figure from 41.7 to 44.7 fF and slowed the resolve to 0.991 ns, so they were not
   kept either.

Kept design
   The design of 81540bd meets every comparator row and holds 41.7 to 42.9 fF a side with clk low
   and 84.9 to 105.2 fF with clk high (``signoff sim signoff/adc.toml comparator --corner
   typ,slow,slow_cold,fast`` of b55b486, schematic):

   =========  =======  ========  ==========  ========
   corner     clk low  clk high  noise       resolve
   =========  =======  ========  ==========  ========
   typ        42.3 fF  96.5 fF   276.2 uV    0.547 ns
   slow       41.7 fF  84.9 fF   283.6 uV    0.889 ns
   slow_cold  42.0 fF  85.2 fF   235.6 uV    0.960 ns
   fast       42.9 fF  105.2 fF  279.2 uV    0.374 ns
   =========  =======  ========  ==========  ========

   With 10 fF beside it, 3% of Ct needs a unit of 1.47 um (3.44 fF, Ct 1.76 pF) for the clk low
   figure alone, or 2.18 um (7.50 fF, Ct 3.84 pF) for the clk high one. The larger unit resizes the
   capdac, the decap, the switch and the drivers, and it was not drawn.
