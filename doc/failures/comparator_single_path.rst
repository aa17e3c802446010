PMOS pair alone too slow at 0.6 V
=================================

What failed
   A comparator with the PMOS pair as its only signal path could not resolve at 0.6 V at
   slow_cold within the 1.0 ns row. A 10 um by 0.13 um PMOS with its gate at 0.6 V carries 6.0 uA
   at ss, 1.08 V and 0 C, against 45 uA in a 4 um NMOS (DC sweep, stand-alone deck, schematic).

Cause
   About 0.6 uA for each micron of width charges about 1 fF of drain for each micron, so dq rises
   near 0.6 V/ns whatever the width. It needs most of a nanosecond to reach the latch, and a wider
   pair only adds input capacitance, which the 3% top-plate budget does not allow.

Fix
   The NMOS pair stays for the top of the range but is folded onto the PMOS pair's nodes through
   xf1/xf2, which are off below about 0.45 V. The latch therefore has one input at every decision,
   and decisions 3 to 11 see the PMOS pair alone. The input capacitance in reset is 18.3 to 19.0 fF
   a side over typ, slow_cold and fast (AC run of the core alone, schematic).
