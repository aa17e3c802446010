Sampling core layout
====================

The sampling core is drawn by ``layout/sampling_core.tcl``, a Magic Tcl script that places the kit's device generators and writes every wire explicitly. ``layout/build.sh`` runs it, adds the marker layers that Magic does not write (``layout/finish_gds.py``) and writes the LVS view of the schematic, all under ``build/layout``.

.. image:: sampling_core_layout.png

Floorplan
---------

- Channel B is one cell, and channel A is the same cell mirrored about the vertical axis. The clock buffer's output riser stands on that axis, so clkr splits there into two wires of equal length, one to each retimer.
- A channel cell is a single row: retimer, delay trim, then the two bootstrapped switches. NMOS sit low and PMOS high, and every net has a Metal2 track in each routing channel it needs, joined by a Metal3 riser right after the devices that use it.
- Each switch's top plate and input leave on the first tracks below the row (the two top plates share one, as their spans do not overlap), so that the switch's alternating drain and source stubs run side by side for under 2 um. Deeper tracks gave 15 to 19 fF from input to top plate (failures/core_input_coupling.rst).
- Each switch's phi_late has an empty track on both sides and a riser of its own, because the nets that rise beside it at the sampling edge lifted it past vddc (failures/sampling_core_extracted_soa.rst).
- The trim bank lies above the delay trim. The lower plates of its 63 units form one Metal5 sheet, the trim node. Each unit's upper plate has a TopMetal1 pad of its own that drops through a hole in the sheet to its own 0.3 um switch, and a TopMetal1 grid on the trim node runs between the pads, so every unit sees the same surroundings and no bank's weight depends on its neighbours. Dummy switches close each row. The boot capacitors lie above their switches.
- xs and xin with xk share one isolated p-well, and the cascode xc has its own, each with a dummy at both ends and a tap. xtop and xch share an n-well tied to ct.
- The clock buffer and the trim bias (its 17 kohm rppd resistor, the 1 pF and 25 fF capacitors) sit below the axis.

Results
-------

The core measures 655.6 um x 289.4 um (0.190 mm2), most of it the clock buffer's and bias's column below the axis and the space it leaves. The kit's DRC deck finds no error, LVS matches 408 devices and 27 ports, and Magic extracts 3477 fF of wiring (``signoff run signoff/core.toml``, which also shows the planted layout fault caught by LVS). Every figure below comes from the extracted netlist (parasitics "c") and the edges bench of that run. The delays are the switch gate's fall after the sampling clock edge.

========== ========================= ========= ========= =========
Corner     Range either side of 32   Code 0    Code 32   Code 63
========== ========================= ========= ========= =========
typ        87.1 ps                   0.981 ns  1.069 ns  1.157 ns
slow       104.5 ps                  1.509 ns  1.621 ns  1.726 ns
slow_cold  102.4 ps                  1.490 ns  1.597 ns  1.700 ns
fast       68.0 ps                   0.696 ns  0.766 ns  0.834 ns
========== ========================= ========= ========= =========

The limits are at least 60 ps of range and at most 5 ps of step. The full 64-code trim bench was not run on this core. Its deck, run at slow_cold on codes 0, 1, 15, 16, 31, 32, 47, 48, 62 and 63 only, finds steps of 3.15 to 3.48 ps across the five carries, against a mean step of 3.33 ps (A) and 3.40 ps (B), and no step below zero. Channel B's edges come 2 to 3 ps after channel A's at code 32. Decision 1 is taken 2.5 ns after the sampling clock edge, so the held plates have at least 0.77 ns to settle (failures/sampling_core_extracted_edge.rst).

The soa bench reads 1.408 V at typ, 1.315 V at slow, 1.358 V at slow_cold and 1.509 V at fast against the 1.6 V limit (``signoff sim signoff/adc.toml soa``, extracted core).

Isolated wells
--------------

signoff has no device kind for the kit's isolbox, so LVS and extraction read ``build/layout/sampling_core_lvs.sp``, the schematic with its four isolbox lines left out. The wells are drawn as the kit's generator draws them and are checked by the DRC deck, but the extracted netlist does not carry their junctions. The switch figures are therefore also quoted from the schematic, with the isolbox sizes taken from the layout.
