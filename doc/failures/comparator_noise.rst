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

   - Both input pairs 2.5 times as wide (PMOS 25/0.2 um, NMOS 14/0.35 um), with no added
     capacitance (comparator bench at every corner, schematic, kept): 287, 294, 242 and 288 uV at
     typ, slow, slow_cold and fast, and 274 to 316 uV at the crossed corners, the most at
     ff_hot_low. The resolve time at slow rose from 0.903 to 0.968 ns, the supply power at typ
     from 154 to 216 uW, and the offset sigma fell from 5.33 to 3.52 mV (20 samples, typ). Widths
     of 1.6 and 2.2 times gave 344 and 308 uV at slow.

Fix
   The wider pairs are kept. A lower Vov at the same tail current raises gm over the integration,
   where more capacitance on dq and di had only lengthened it. The margin at slow is 6 uV on the
   noise row and 32 ps on the resolve row, and the crossed corner ff_hot_low (ff, 1.08 V, 85 C) is
   16 uV over the 300 uV share.

   This estimate left out the kT/C that reset leaves on dq and di. With it the figures above
   rose past 300 uV, and the design changed again (``comparator_reset_noise.rst``).
