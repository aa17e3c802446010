Conversion errors after the new comparator went in
==================================================

What failed
   With the new comparator and the drawn core together, the adc bench gave 11.7 LSB rms at typ,
   8.5 at slow, 1.01 at slow_cold and 12.1 at fast, with residuals up to 21 LSB in both channels.
   The new comparator with the schematic core gave 13.3 LSB at typ, so the cause was in the
   comparator, although its own bench (one decision pair on floating capacitors) met every row.

Cause
   A bit latch whose other side had been set lost its cleared side some nanoseconds later, so both
   of its outputs stood high and the logic counted the bit at half its weight. A run of the adc
   deck at typ with every decision probed showed it in 5 of 7 conversions: for example, decision 6
   set dn6, and dp6 crept up from 0.24 V and flipped at 115 ns, two decisions later. Its bench
   never showed it, because each run made one decision.

   The cleared node of a bit latch (xp or xn) was held by nothing. While its bit is selected and the
   other side decides, the middle node of its set stack is pulled to vss. A later decision of the
   same sign then turns on the upper device of that stack while sel is low, and the floating node
   shares its charge with the empty middle node. It fell from 1.08 V to about 0.7 V (typ). The output
   inverter then began to rise, and the NMOS keeper, gated by that output, finished the flip.

Fix
   Each latch node has a PMOS keeper (0.15/0.5 um) beside its NMOS one, so a cleared node is held
   high. The set stack outpulls it by more than ten times. With the same deck at typ, no latch had
   both sides set, and the adc bench gave 0.29 LSB with the schematic core and 0.25 LSB with the
   drawn core.

   The comparator bench now runs two whole conversions of alternating decisions with the logic's
   control timing, reads the bits where the logic reads them and prints hold_errors (project row
   comparator_hold). With the old latch it gave no error at typ, fast or slow_cold, while the
   cleared node drooped to 0.69 to 0.77 V and its output rose to 0.05 to 0.10 V, so the row alone
   does not catch this fault. The bench also prints hold_cleared_max, the highest level a cleared
   output reaches, for that margin.

Open points
   The comparator's input pair kicks the top plates by about +14 mV in common mode at 0.2 V as it
   turns on (schematic, typ, scratch deck with two capdacs and their drivers). The side whose
   bottom plates are held at vref by the weaker PMOS holders moves further, so the kick turns into a
   differential input that depends on the code. With the four MSBs of one side at vss, the
   comparator's offset moved by 4.4 mV at 0.2 V and 0.8 mV at 0.45 V against the balanced DAC.
   PMOS dummies on the inputs, driven by the gated clock, halved it at 0.2 V and reversed it at
   0.45 V, so they were not kept. The units switched to vss on each side differ by about the
   input, so most of this offset follows the input and shows as gain. The adc bench carries it, and
   its 16 codes meet their rows at every corner (0.32 to 0.45 LSB rms, drawn core, clean-clone run
   after the input pairs were widened for noise).
