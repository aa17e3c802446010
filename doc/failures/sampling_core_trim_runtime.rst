Trim sweep too long for one run
===============================

What failed
   The first trim bench took 50 s a code at typ, so 64 codes took 53 minutes, over the 30 minutes that a run may take.

Cause
   A print step of 2 ps also caps ngspice's time step at 2 ps, and the deck ran 17.5 ns a code with two sampling edges a channel. Almost all of the time is spent evaluating the PSP devices.

Fix
   The deck runs 10.6 ns a code with a 10 ps print step. Both channels start in hold, so one track phase a channel sets the trim banks' floating plates before the timed edge, and the retimer latches start from .ic. A code now takes about 9 s, and the step noise from the coarser grid is about 0.2 ps.
