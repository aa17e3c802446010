Retimer stalled by its own tracks on the extracted core
========================================================

What failed
   On the first extracted core the retimers never switched, so the edges bench found no sampling edge at any code (signoff sim signoff/core.toml edges --corner typ).

Cause
   Each net that needs more than one routing channel was joined across the channels at the far end of the 290 um row. Its tracks therefore ran the whole row beside the tracks of the other nets. Inverter inputs and outputs lay on neighbouring tracks, and Magic found about 100 fF between them (s and q, a and b, ckn and ckp), which the retimer's 0.3 um keepers and 1 um input gates cannot drive at 400 MHz.

Fix
   The risers now stand right after the devices that use each net, so a track runs no further than its net needs. The largest coupling on the extracted core is now 0.13 pF between vdd and vss, and the retimer nodes carry under 50 fF in all.
