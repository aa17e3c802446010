Switch terminal voltage over the limit on the extracted core
=============================================================

What failed
   On the extracted core the soa bench reads 1.642 V at typ and 1.777 V at fast against the 1.6 V limit, and 1.521 V at slow_cold (signoff sim signoff/adc.toml soa). The schematic with the drawn isolbox sizes reads 1.383 V, 1.390 V, 1.463 V and 1.495 V at typ, slow, slow_cold and fast.

Cause
   Not established. The extracted netlist lacks the junctions of the two isolated wells (see core_isolbox_lvs.rst), which load cb and pd, and the cascode's source pd is the node that set this figure before (sampling_core_well_undershoot.rst). The bench does not print which device and terminal pair reaches the maximum.

Fix
   Open. The next step is to print the largest pair on the extracted netlist, then either carry the wells' junctions into the simulated netlist or size the cascode and its well for the drawn wiring.
