Comparator offset of about 11 mV
================================

What failed
   The input-referred offset has a sigma of 11.2 mV at 0.6 V and 10.5 mV at 0.2 V of common mode
   (comparator bench, typ, 3 mismatch samples, schematic), about 7 LSB. Decision 1 is taken at
   0.6 V and the later ones lower down, so the difference between the two moves the transitions
   near mid-scale.

Cause
   The kit's mismatch was turned off group by group in a stand-alone deck (typ, 8 seeds, schematic,
   an earlier sizing with a 16 um latch tail).
   The NMOS pair gives 5.8 mV at 0.6 V. The PMOS pair and the fold give 4.9 mV each at 0.2 V. The
   latch gives 6.5 mV at 0.6 V and 10.6 mV at 0.2 V, mostly from its PMOS pair and the devices that
   hold its outputs low. Every one of these has a 0.13 um gate, where the kit's absolute length sigma
   of 2 nm alone gives 1.5% of drive mismatch, and the preamps give the latch little gain before di
   runs out. The input pairs stay small, because each input already loads its top plate with about
   12 fF in reset (AC run of the comparator alone, typ, schematic).

Fix
   None yet. The offset row is reported and gates nothing, and the model carries the offset at each
   common mode into the SNDR row. Longer gates in the latch trade directly against the resolve row:
   0.2 um on the latch's PMOS pair added about 150 ps at slow_cold (stand-alone deck, schematic).
