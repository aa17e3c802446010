Bias kick at the start of each discharge
========================================

What failed
   With 100 fF on the trim bias, the bias voltage rose by 30 mV within 20 ps of each discharge starting, and the starving current with it (trim bench, typ, schematic).

Cause
   Between edges the starving device sits in deep triode with its drain at vss, so its gate-drain capacitance is half the channel, about 80 fF. The switch above it lifts the drain by 0.4 V when it closes, and that charge lands on the bias node.

Fix
   The bias node carries 1 pF of cap_cmim. The kick is 15 mV with a 0.5 um starving device and 22 mV with the 1 um device now used, and it decays over about 1.5 ns, so it is nearly constant over one discharge and scales every code alike. A current-steering branch would remove it, but it costs the full starving current all the time.
