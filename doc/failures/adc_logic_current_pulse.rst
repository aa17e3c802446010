Logic current estimate drawn as a constant 33 mA
================================================

What failed
   The first adc runs with the package network printed 37.7 mW of supply power at typ, against
   about 0.8 mW expected for the transistors (scratch runs, typ, schematic).

Cause
   The logic's current estimate was a triangular ``pulse`` with a zero pulse width. ngspice takes a
   zero width as the whole run, so the source stayed at its 33 mA peak after the first edge.

Fix
   The estimate is now a raised sine at the clock frequency with the logic's 2 mW mean, peaking
   0.25 ns after each rising edge. It also sets no breakpoints, where the pulse added three time
   steps a cycle. A test checks the mean against the 2 mW budget at 1.2 and 1.08 V.
