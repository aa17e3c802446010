Trim steps lost to the wiring of the bank
=========================================

What failed
   On the first extracted core the edges bench read 70.4 ps at typ and 53.8 ps at fast, against 94.8 ps on the schematic and the specification's 60 ps (signoff sim signoff/core.toml edges).

Cause
   Each bank had one switch, and its node ran from the switch in the device row to the MIM array above the row. Magic found 28.6 fF on the node of bit 0 and 50.7 fF on that of bit 5. A unit whose switch is open is in series with that node's capacitance, so opening the switch takes away only part of the unit: about 7% of it for bit 0 and 58% for bit 5. Such weights are not binary.

Attempts
   - Every unit got its own 0.3 um switch under its MIM, on the lower plate. The range came back to 69.0 ps at fast, but the 64-code trim bench on the extracted core read a largest step of 3.28 ps against a mean of 2.26 ps. A small-signal scan of the trim node over all 64 codes (ngspice .ac on the extracted netlist, fast) showed steps of 0.26 to 1.42 times the mean, because each unit's plate coupled about 0.2 fF to its neighbours. A bank's weight then depended on whether the banks beside it were open.
   - A Metal5 grid on vss between the plates made the steps uniform (0.97 to 1.14 of the mean) but took the unit down to 1.11 fF, which would have left about 40 ps of range at fast.

Fix
   The lower plates of all units are now one Metal5 sheet, the trim node itself, and each switch opens the unit's upper plate. That plate is a TopMetal1 pad of its own, dropped through a hole in the sheet to the switch below, and a TopMetal1 grid on the trim node runs between the pads. The scan now reads steps of 0.957 to 1.005 times the mean. The pads' coupling to the grid, about 2.3 fF, lies across the MIM and adds to it, so a unit is 3.61 fF as drawn, and the bias resistor went from 34 kohm to 17 kohm to keep the step under 5 ps at slow_cold.
