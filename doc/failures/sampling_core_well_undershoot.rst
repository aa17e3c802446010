Boot capacitor pulled below vss at the start of tracking
========================================================

What failed
   The soa bench at fast read 1.608 V across gate and source of the device that starts the boost (xon), against the 1.6 V limit. The node cb, which is also the switch's well, swung to -0.30 V and gp to -0.25 V (schematic).

Cause
   x1 let go of cb at the same moment as the pull-down let go of the gate. For about 50 ps the boot capacitor then floated on the well's junctions while its top plate poured charge into the switch gate, so both plates fell together.

Fix
   x1 is driven by a NAND of phi and phi delayed by two gates. It still closes as fast as the pull-down at the sampling edge, but opens only after the gate has begun to rise and xin has taken cb to the input. cb now stays above -0.05 V. The cascode xc then set the largest voltage, 1.555 V across drain and source at the sampling edge, and was widened from 16 to 24 um. The soa bench now reads 1.494 V at fast and 1.540 V at slow_cold, the highest corner, where xc still sets it (schematic).
