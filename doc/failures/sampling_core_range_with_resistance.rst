Trim range lost to wire resistance
==================================

What failed
   Extracted with wire resistance (``make rc`` at commit 3083acb), the edges bench gave a trim range of 73.3 ps at typ and 57.7 ps at fast, against 85.8 ps and 68.7 ps on the capacitance-only extraction that CI judges. At fast this is under the edge range row's 60 ps. Both channels lose alike, and the layout before the feeds lost as much (73.8 ps at typ).

Cause
   We reran the typ deck of that run with the resistors of chosen nets scaled by 0.01, one group at a time, on the layout as drawn:

   ============================= ==========
   Resistors scaled by 0.01      Range, typ
   ============================= ==========
   none                          73.3 ps
   the trim nodes                78.7 ps
   vss                           81.2 ps
   vbn, vbp and clkr (*)         74.7 ps
   vss, vddc and vdd (*)         81.6 ps
   ============================= ==========

   The rows marked (*) come from the same run before the input straps were widened, which gave 74.5 ps unscaled. The bias lines and the clock have no part in the loss. The trim node reaches its Metal5 sheet through a 0.3 um Metal3 riser and a 0.3 um Metal4 wire with single vias, about 50 ohm that the discharge current crosses between the sheet and the trip stage's gate. The stage therefore sees the node lower than the capacitors hold it by the current times that resistance, and trips early by R times the switched capacitance, which grows with the code. The rest is vss: every NMOS source reaches the vss track, the lowest of the low channel, through about 30 um of 0.26 um Metal1 and a single via.

Fix
   We solved the extracted resistor network of the trim node from its 63 capacitors, tied together, to the trip stage's gate contact: about 50 ohm of metal, and 46 ohm more of the stage's own gate poly. The node's path is now wide (Metal4 under the sheet with a row of vias, a 2 um Metal3 riser, and Metal4 along its riser inside the row), and the metal part is about 3 ohm. ``make rc`` at commit 0d50a22 then gave a range of 78.4 ps at typ and 62.6 ps at fast as drawn (78.5 ps and 62.5 ps mirrored), against 85.4 ps and 68.6 ps without resistance, so the row holds with resistance too. The capacitance-only range fell by up to 1.5 ps with the node's 9 fF of added wiring.

   The vss part is left. Giving the trim's NMOS sources a vss track near the devices would recover most of the remaining 7 ps at typ, at the cost of reordering the low channel.
