Comparator too slow at slow_cold
================================

What failed
   The first comparator took 1.09 to 1.26 ns from the clk edge to dp1 at slow_cold, with 1 mV at
   0.2 to 0.6 V of common mode (stand-alone deck with 1.09 pF inputs through 60 ohm and 30 fF on dp1,
   schematic). It had a NAND and an inverter as clock gate in front of both tails, an inverter and
   a NOR after the latch to keep the two sides exclusive, and a 4 um latch tail.

Cause
   At ss, 1.08 V and 0 C the two thresholds add up to about 1.02 V. Once both latch outputs sit near
   mid-rail, each device of the cross-coupled pair is near threshold, and the pair regenerated with
   a time constant of about 100 ps (same deck, 0.6 V). Every gate after the latch also costs 50 to
   100 ps there (a fanout of 4 inverter takes 98 ps, stand-alone chain, slow_cold, schematic), and
   there were four.

Fix
   The NMOS preamp's tail takes clk and en in series, so it starts with no gate delay. The inverter
   and NOR went. outp drives the bit latches' set stacks, and a PMOS pair between the two sides of
   each bit latch keeps them exclusive. The fold from the PMOS preamp was made weak, so di falls
   more slowly near 0.2 V and the latch builds its difference while its outputs are still low. The
   comparator bench now gives 0.70 ns at slow_cold (schematic).
