Balanced latch set both sides of a bit
======================================

What failed
   With equal inputs the comparator bench found dp1 and dn1 both high, and dp11 and dn11 as well,
   at typ and slow_cold (schematic). A late decision must leave both sides low.

Cause
   A balanced latch sits with lp and ln near 0.41 to 0.49 V across the corners (operating point of
   the core with both preamp outputs at vdd, schematic). The plain inverters that made setp and
   setn switch near 0.55 V, so both went high and both set stacks fired. Stronger latch PMOS and
   skewed inverters only moved the two levels together, and at slow_cold the balanced level stays
   below the NMOS threshold.

Fix
   xdp conducts only when lp stands a threshold above ln (xdn the reverse) and discharges a node
   precharged in the low phase, which an inverter turns into setp. A balanced latch now sets
   nothing. It cost about 60 ps at slow_cold, taken back by a stronger latch PMOS pair, wider set
   stacks on bits 1 and 2 and an inverter skewed to rise early (0.83 ns worst, comparator bench).
