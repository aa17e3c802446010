Switch terminal voltage over the limit on the extracted core
=============================================================

What failed
   On the extracted core the soa bench reads 1.642 V at typ and 1.777 V at fast against the 1.6 V limit, and 1.521 V at slow_cold (signoff sim signoff/adc.toml soa). The schematic with the drawn isolbox sizes reads 1.383 V, 1.390 V, 1.463 V and 1.495 V at typ, slow, slow_cold and fast.

Cause
   Not established. A scratch copy of the bench that prints every pair (fast, extracted) puts the maximum, 1.777 V, on xdn and xwn2 of channel B's p-side switch: across phi_late and hold, and phi_late and bottom_mid. phi_late is driven by the smallest inverter of the switch (0.5 um and 1 um), so the likely cause is coupling from the boosted nodes onto its drawn wiring, which the schematic did not carry. The extracted netlist also lacks the junctions of the two isolated wells (see core_isolbox_lvs.rst).

Fix
   Open. The next steps are to print phi_late's waveform on the extracted core, then widen its inverter or move its tracks away from ct, g and gp.
