Sampling core layout
====================

The sampling core is drawn by ``layout/sampling_core.tcl``, a Magic Tcl script that places the kit's device generators and writes every wire explicitly. ``layout/build.sh`` runs it, adds the marker layers that Magic does not write (``layout/finish_gds.py``) and writes the LVS view of the schematic, all under ``build/layout``.

.. image:: sampling_core_layout.png

Floorplan
---------

- Channel B is one cell, and channel A is the same cell mirrored about the vertical axis. The clock buffer's output riser stands on that axis, so clkr splits there into two wires of equal length, one to each retimer.
- A channel cell is a single row: retimer, delay trim, then the two bootstrapped switches. NMOS sit low and PMOS high, and every net has a Metal2 track in each routing channel it needs, joined by a Metal3 riser right after the devices that use it.
- Each switch's phi_late has an empty track on both sides and a riser of its own, because the nets that rise beside it at the sampling edge lifted it past vddc (failures/sampling_core_extracted_soa.rst).
- The trim bank lies above the delay trim. The lower plates of its 63 units form one Metal5 sheet, the trim node. Each unit's upper plate has a TopMetal1 pad of its own that drops through a hole in the sheet to its own 0.3 um switch, and a TopMetal1 grid on the trim node runs between the pads, so every unit sees the same surroundings and no bank's weight depends on its neighbours. Dummy switches close each row. The boot capacitors lie above their switches.
- xs and xin with xk share one isolated p-well, and the cascode xc has its own, each with a dummy at both ends and a tap. xtop and xch share an n-well tied to ct.
- The clock buffer and the trim bias (its 17 kohm rppd resistor, the 1 pF and 25 fF capacitors) sit below the axis.

Results
-------

The core measures 574.3 um x 279.0 um (0.160 mm2), most of it the clock buffer's and bias's column below the axis and the space it leaves. The kit's DRC deck finds no error, LVS matches 408 devices and 27 ports, and Magic extracts 3159 fF of wiring (``signoff run signoff/core.toml``, which also shows the planted layout fault caught by LVS). Every figure below comes from the extracted netlist (parasitics "c").

========== ========================= ============== ============ =========
Corner     Range either side of 32   Largest step   Mean step    Bench
========== ========================= ============== ============ =========
typ        99.5 ps                                                edges
slow       122.1 ps                                               edges
slow_cold  115.4 ps                  3.95 ps        3.76 ps       trim
fast       79.5 ps                   2.73 ps        2.56 ps       trim
========== ========================= ============== ============ =========

No step is non-monotonic at fast or slow_cold. The limits are at least 60 ps of range and at most 5 ps of step.

The edge on the extracted core comes 2.08 ns (code 0) to 2.31 ns (code 63) after the clock edge at slow_cold, against 1.24 to 1.48 ns on the schematic, so the switch opens only 0.2 to 0.4 ns before decision 1. The trim bench's transient stops at 10.6 ns, before channel B's edge at slow_cold, so its slow_cold figures above come from the same deck run to 13.1 ns. The typ and slow rows of the trim bench were not run on the extracted core.
Isolated wells
--------------

signoff has no device kind for the kit's isolbox, so LVS and extraction read ``build/layout/sampling_core_lvs.sp``, the schematic with its four isolbox lines left out. The wells are drawn as the kit's generator draws them and are checked by the DRC deck, but the extracted netlist does not carry their junctions. The switch figures are therefore also quoted from the schematic, with the isolbox sizes taken from the layout.
