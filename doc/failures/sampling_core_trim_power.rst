Retimers and trims over their power share
=========================================

What failed
   At typ, over one 40 ns frame with both channels sampling a 1.6 Vpp input, the retimers, trims and trim bias drew 135.7 uA, which is 0.163 mW against a share of 0.15 mW (scratch run of the soa bench's stimulus with each block on its own supply, schematic).

Cause
   The retimers' clock inverters and gates were widened twice over to improve matching between the channels, and they switch at 400 MHz. The bias draws I twice, once through the resistor and diode and once more for the PMOS reference.

Fix
   The PMOS reference now carries I/2 (2 um long devices), and the trip-stage load takes twelve times it. The same run then reads 127.8 uA, 0.153 mW, still 2% over the share. The clock buffer draws 0.117 mW of its 0.3 mW, so the core as a whole stays under its 0.55 mW. Narrower clock inverters in the retimers would close the rest, at some cost in matching.
