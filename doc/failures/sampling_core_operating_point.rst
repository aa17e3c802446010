Operating point lost with the plates floating
=============================================

What failed
   The thd bench stopped at slow with "Transient op failed, timestep too small", and the trim debug deck did the same at slow_cold.

Cause
   Both channels start in hold, so every top plate and its 1 pF load hangs on the off switch's junctions alone. ngspice's gmin and source stepping did not find that operating point.

Fix
   The benches set the top plates to vcm with .ic, next to the .ic that gives each retimer latch its start. The operating point then converges at every corner.
