Starving device carried twice the mirrored current
==================================================

What failed
   The first delay trim gave 1.3 to 1.5 ps per code at typ instead of the 2.9 ps that R*C/N predicts (trim bench, schematic). The starving device drew about 1.1 mA while the bias asked for 20 times 24 uA.

Cause
   The starving device was one 40 um finger and the bias diode one 2 um finger. The kit's NMOS model has a strong narrow-width effect, so at the same gate voltage the wide finger carried 1.8 times the current of twenty narrow ones (843 uA against 463 uA in a DC run at typ).

Fix
   Every device that copies the bias is drawn in fingers of the diode's own width (the starving device as 20 fingers, the trip stage and its load as 6). The DC run then matches to 0.1%, and the step came to 2.65 ps at typ with the 30 kohm resistor.
