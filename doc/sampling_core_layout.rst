Sampling core layout
====================

The sampling core is drawn by ``layout/sampling_core.tcl``, a Magic Tcl script that places the kit's device generators and writes every wire explicitly. ``layout/build.sh`` runs it, adds the marker layers that Magic does not write (``layout/finish_gds.py``) and writes the LVS view of the schematic, all under ``build/layout``.

.. image:: sampling_core_layout.png

Floorplan
---------

- Channel B is one cell, and channel A is the same cell mirrored about the vertical axis. The clock buffer's output riser stands on that axis, so clkr splits there into two wires of equal length, one to each retimer.
- A channel cell is a single row: retimer, delay trim, then the two bootstrapped switches. NMOS sit low and PMOS high, and every net has a Metal2 track in each routing channel it needs, joined by a Metal3 riser right after the devices that use it.
- The trim bank lies above the delay trim. The lower plates of its 63 units form one Metal5 sheet, the trim node. Each unit's upper plate has a TopMetal1 pad of its own that drops through a hole in the sheet to its own 0.3 um switch, and a TopMetal1 grid on the trim node runs between the pads, so every unit sees the same surroundings and no bank's weight depends on its neighbours. Dummy switches close each row. The boot capacitors lie above their switches.
- xs and xin with xk share one isolated p-well, and the cascode xc has its own, each with a dummy at both ends and a tap. xtop and xch share an n-well tied to ct.
- The clock buffer and the trim bias (its 17 kohm rppd resistor, the 1 pF and 25 fF capacitors) sit below the axis.

Results
-------

The core measures 574.3 um x 224.0 um (0.129 mm2). The kit's DRC deck finds no error, and LVS matches 408 devices and 27 ports (``signoff run signoff/core.toml``). The edges bench runs on the extracted netlist (parasitics "c").

========== ============================== ===========
Corner     Range either side of code 32   Limit
========== ============================== ===========
typ        89.2 ps                        at least 60
slow       117.4 ps                       at least 60
slow_cold  113.5 ps                       at least 60
fast       69.0 ps                        at least 60
========== ============================== ===========

Isolated wells
--------------

signoff has no device kind for the kit's isolbox, so LVS and extraction read ``build/layout/sampling_core_lvs.sp``, the schematic with its four isolbox lines left out. The wells are drawn as the kit's generator draws them and are checked by the DRC deck, but the extracted netlist does not carry their junctions. The switch figures are therefore also quoted from the schematic, with the isolbox sizes taken from the layout.
