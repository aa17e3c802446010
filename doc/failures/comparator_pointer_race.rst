A decision reached the next bit in the low phase
================================================

What failed
   At slow_cold every case from 0.2 to 0.52 V read late or wrong (comparator bench, schematic).
   The first decision, on bit 11, also set dn1 once the pointer had moved to bit 1.

Cause
   setnb was precharged by a 0.3 um PMOS and setn pulled down by a 0.5 um NMOS. They took longer
   than the 0.3 ns between the falling edge and the pointer's change, so setn was still high when
   sel1 rose.

Fix
   The precharge is 1 um and the pull-down 0.8 um. The precharge is off while clk is high, so it
   never fights xdp and costs no speed. The bench keeps its sel change 0.3 ns after the falling
   edge, as the logic's bridges are at typ.
