Comparator noise above its 300 uV share
=======================================

What failed
   The comparator bench estimates 340 to 420 uV rms input-referred noise over the four corners
   and 387 to 440 uV over the crossed corners, the most at ff_hot_low (schematic), against the
   300 uV that the noise budget gives the comparator.

Cause
   The estimate takes each preamp's input-referred density from .noise with its outputs held
   halfway through a 0.5 V swing, and sees it through the time that swing takes in the same
   corner's transient: 0.15 ns for the PMOS pair at 0.2 V and 0.09 ns for the NMOS pair at 0.6 V
   at typ. Such short windows on nodes of about 15 fF leave the kT/C of dq and di, divided by a
   preamp gain of only a few, as the noise. The windows are short because the bench's 1 ns resolve
   limit at slow leaves about 0.13 ns of margin.

Attempts
   - 8 fF more on each dq node (comparator bench at typ and slow, schematic, not kept): the PMOS
     estimate fell from 405 to 377 uV at typ, the resolve time at slow rose from 0.869 to 0.886 ns,
     and the NMOS estimate stayed at 390 to 422 uV.
   - 16 fF more on each dq node and 10 fF on each di node (same benches, not kept): 353 uV for the
     PMOS pair and 322 to 344 uV for the NMOS pair, while the resolve time at slow rose to 0.957 ns.

Fix
   None yet. Going below 300 uV would take more than twice the integrating charge on dq and di,
   which the resolve row at slow cannot pay for. The estimate is also pessimistic, because the preamps keep
   integrating while the latch regenerates. With 420 uV in place of 300 uV the budget's total
   noise grows from 690 to about 750 uV rms, which still leaves SNDR near 56.5 dB.
