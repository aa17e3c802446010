Drawn retimer's setup at slow_cold
==================================

What failed
   In the whole macro at slow_cold the sampling edge followed the track request's arrival. The
   logic changes the request on the falling edge, and after the logic's clock-to-output delay and
   its buffer it reaches the retimer about 520 ps before the rising clk_in edge. The drawn
   retimer needed 700 ps or more, so its output, and with it phia and the switch's gate, moved by
   0.6 to 1.5 ps for each picosecond of the request (``doc/failures/adc_edge_spread.rst``, third
   attempt). The schematic retimer was about 160 ps faster and did not show it.

Cause
   The master's input gate (xn3 and xp3, 1 um each) charged node a, which carries the gates of the
   6 and 12 um inverter that drives the slave, through a few kilohms at 1.08 V and 0 C. With the
   drawn wiring on a, that node was still moving when the slave opened.

Fix
   xn3 and xp3 are 4 um each, drawn as two fingers. A lean deck on the extracted core at
   slow_cold (the skew bench's loads and request buffers, A's request moved against clk_in edge 3,
   1 ps step, reltol 1e-4, not committed) gives q's fall after the clk_in edge:

   =======================  ==============  =======================  ==============
   1 um: request lead (ps)  q (ps)          4 um: request lead (ps)  q (ps)
   =======================  ==============  =======================  ==============
   1138                     527.2           1121                     529.5
   772                      527.4           735                      529.7
   581                      553.9           539                      528.2
   477                      667.2           430                      532.4
   426                      853.1           377                      539.7
   =======================  ==============  =======================  ==============

   The wider gate loads the request more, so its lead at the same launch is about 40 ps shorter.
   Around the 480 to 520 ps that the whole macro gives, q now moves by about 0.04 ps for each
   picosecond of the request, against 0.6 to 1.5 before. Six micrometres gave no better curve
   and added 3 ps to the clock path, so 4 um stays. The clock path from clk_in to q is 2.3 ps
   longer at a long lead.

   In the clean-clone CI run of commit 8c16ded the clock path's phase spread over each channel's
   8 samples is 0.10/0.08 ps at typ, 0.18/0.13 at slow, 0.16/0.20 at slow_cold and 0.10/0.04 at
   fast (A/B), where the paced bench had given 2.54/7.50 ps at slow_cold and 0.41/5.40 ps at slow
   before the fix.
