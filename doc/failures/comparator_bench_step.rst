Bench's DAC step carried the kickback of a random decision
==========================================================

What failed
   After the latch equaliser went in, every case from 0.2 to 0.5 V at fast read late or wrong,
   while 0.52 to 0.6 V resolved in 0.38 ns (comparator bench, schematic). The cases had decided
   correctly. Their inputs stood at 1.034 mV, above the 1.02 mV that the bench accepts as a fair
   1 mV case. Before the change the same corner applied 0.92 mV.

Cause
   The bench measured the top-plate step as the change of inp - inn between the first decision and
   the second edge, in a run with equal inputs. The first decision of that run went to whichever
   side the circuit happened to favour, and the kickback it left on the floating top plates was
   counted as part of the step. Any change in the latch could flip that decision and move every
   case's input by about 0.1 mV.

Fix
   The step is now the difference of inp - inn at 3.45 ns between two runs with the same -10 mV
   first decision, one with the step and one without, so the kickback drops out. The cases then
   apply 0.96 to 0.98 mV at fast, and the residual kickback only shrinks them.
