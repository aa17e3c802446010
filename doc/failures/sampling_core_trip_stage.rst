Trip stage switched on too late
===============================

What failed
   The trip stage flipped with the trimmed node near 0.15 V instead of at Vgs,n (0.48 V at typ), so the swing was not the resistor's voltage and the step did not follow R*C (trim bench, typ, schematic).

Cause
   The trip stage's PMOS load is switched on only in hold. Its switch was driven by a small inverter from the trim input, which fell 50 ps after the discharge had started, so the load was still off when the node passed Vgs,n.

Fix
   The load switch takes the retimer's internal q, which moves one gate earlier than the trim input, and the stage after the trip node has a low threshold.
