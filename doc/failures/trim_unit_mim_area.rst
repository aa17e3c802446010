Trim unit below the MIM area rule
=================================

What failed
   The first drawn trim bank failed the kit's DRC deck on every unit: 63 of 'Min. MIM area per MIM device = 1.30 um2' (MIM.f).

Cause
   The unit was the smallest square MIM the width rule allows, 1.14 um, and 1.14 um x 1.14 um is 1.2996 um2.

Fix
   The unit is now 1.15 um square (1.32 um2, about 2.2 fF). The Vmim still has its 0.36 um of MIM around it. The unit grew by 1.8%, which moves every trim step by the same fraction.
