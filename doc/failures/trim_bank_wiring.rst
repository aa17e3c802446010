Trim steps lost to the wiring of the bank
=========================================

What failed
   On the first extracted core the edges bench read 70.4 ps at typ and 53.8 ps at fast, against 94.8 ps on the schematic and the specification's 60 ps (signoff sim signoff/core.toml edges).

Cause
   Each bank had one switch, and its node ran from the switch in the device row to the MIM array above the row. Magic found 28.6 fF on the node of bit 0 and 50.7 fF on that of bit 5. A unit whose switch is open is in series with that node's capacitance, so opening the switch takes away only part of the unit: about 7% of it for bit 0 and 58% for bit 5. Such weights are not binary, so the steps would also have lost their monotonic order.

Fix
   Every unit now has its own 0.3 um switch under its MIM, with a via stack from the drain straight up to the unit's plate (schematic and layout). Each unit node then carries about 0.5 fF to vss and 0.2 fF to each neighbour, the same for every bank. The wires into the bank pass outside it, so that no row sees more than another. The remaining loss scales every bit alike.
