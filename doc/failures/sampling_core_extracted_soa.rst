Switch terminal voltage over the limit on the extracted core
=============================================================

What failed
   On the extracted core the soa bench read 1.642 V at typ and 1.777 V at fast against the 1.6 V limit, and 1.521 V at slow_cold (signoff sim signoff/adc.toml soa). The schematic with the drawn isolbox sizes reads 1.383 V, 1.390 V, 1.463 V and 1.495 V at typ, slow, slow_cold and fast.

Cause
   The maximum, 1.777 V at fast, sat on xdn and xwn2 of channel B's p-side switch, across phi_late and hold and across phi_late and bottom_mid. phi_late is driven by the switch's smallest inverter (0.5 um and 1 um), and its tracks lay between those of hold and bottom_hold in all three routing channels, with the three risers side by side. Magic found 14.6 fF from hold and 12.8 fF from bottom_hold to phi_late, against about 10 fF of gates. Both nets rise at the sampling edge, so they lifted phi_late well above vddc before its inverter could pull it down.

Fix
   phi_late now has an empty track on each side in every channel and a riser of its own, placed right after xwp2. Its coupling to hold dropped to 1.8 fF and to bottom_hold to 0.9 fF, and its largest couplings are now 9.4 fF to vss and 4.4 fF to vddc. The inverter keeps its size, because phi_late must stay one gate later than phi. The extracted soa figures after the fix are in sampling_core_layout.rst.
