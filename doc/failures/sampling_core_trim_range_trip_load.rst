Trim range lost to an earlier trip
==================================

What failed
   With the trip stage's load switch xce at 12 um by 0.4 um, the range either side of code 32 fell from 68.0 to 64.0 ps at fast and from 102.4 to 93.6 ps at slow_cold (edges bench in signoff run signoff/core.toml, extracted). At fast the trim must cover 50 ps of injected skew plus the skew's 3 sigma, about 10 ps, which left too little margin.

Cause
   At the same W/L the long xce carries about a quarter more current than the short one, 510 against 410 uA with 1.05 V on its gate and 0.95 V across it (typ, an operating-point check of the two devices alone). The trip stage therefore flips higher on the trimmed node's ramp. A unit's delay is its charge over the ramp's swing to the trip point divided by N*I, and that swing is now smaller.

Fix
   The bias resistor is 35 um long instead of 32 um (about 18.5 kohm), so I is about 8% lower and every unit's delay 8% longer. The range is 68.7 ps at fast and 100.7 ps at slow_cold, and the gate at code 63 falls 1.676 ns after its clock edge at slow_cold, still before the 1.700 ns of the previous core (edges bench, extracted).
