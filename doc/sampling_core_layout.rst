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
- The clock buffer and the trim bias (its 18.5 kohm rppd resistor, the 1 pF and 25 fF capacitors) sit below the axis.

Results
-------

The core measures 667.9 um x 289.4 um (0.193 mm2), most of it the clock buffer's and bias's column below the axis and the space it leaves. The kit's DRC deck finds no error, LVS matches 435 devices and 27 ports, and Magic extracts 3517 fF of wiring (``signoff run signoff/core.toml``, which also shows the planted layout fault caught by LVS). Every figure below comes from the extracted netlist (parasitics "c"). The first table is the edges bench of that run, and its delays are channel A's switch gate falling after the sampling clock edge.

========== ========================= ========= ========= =========
Corner     Range either side of 32   Code 0    Code 32   Code 63
========== ========================= ========= ========= =========
typ        85.8 ps                   1.008 ns  1.096 ns  1.182 ns
slow       99.0 ps                   1.514 ns  1.622 ns  1.722 ns
slow_cold  100.7 ps                  1.464 ns  1.570 ns  1.671 ns
fast       68.7 ps                   0.732 ns  0.803 ns  0.871 ns
========== ========================= ========= ========= =========

The full 64-code trim bench (``signoff sim signoff/adc.toml trim``, extracted) agrees:

========== ========================= ============ ===============
Corner     Range either side of 32   Largest step Non-monotonic
========== ========================= ============ ===============
typ        85.8 ps                   2.99 ps      0
slow       99.0 ps                   3.61 ps      0
slow_cold  100.6 ps                  3.63 ps      0
fast       68.8 ps                   2.46 ps      0
========== ========================= ============ ===============

The limits are at least 60 ps of range and at most 5 ps of step. Channel B's gate falls 1 to 5 ps after channel A's. The latest edge is channel B's at slow, code 63, 1.726 ns after its clock edge. Decision 1 is taken 2.5 ns after the sampling clock edge, so the held plates have at least 0.77 ns to settle (failures/sampling_core_extracted_edge.rst).

The skew bench gives a skew at code 32 with a mean of -1.2 ps and a standard deviation of 2.95 ps over 20 mismatch samples at typ, so 3 sigma spans -10.1 to +7.6 ps (failures/sampling_core_skew_budget.rst). The trim therefore needs 60.1 ps either side of code 32 to cover 50 ps of injected skew as well, and has 68.7 ps at fast.

The figures above come from the layout before the switches' top plate and input moved to the first tracks. The clean-clone run of both configurations on the present layout gives an edge range of 85.9, 98.8, 100.4 and 68.8 ps at typ, slow, slow_cold and fast, a largest trim step of 3.67 ps, a skew of -0.9 ps mean and 3.65 ps sigma (3 sigma -11.9 to +10.1 ps, so 61.9 ps of trim is needed at fast) and a largest switch voltage of 1.513 V.

The soa bench reads 1.409 V at typ, 1.315 V at slow, 1.361 V at slow_cold and 1.512 V at fast against the 1.6 V limit (``signoff sim signoff/adc.toml soa``, extracted core).

Isolated wells
--------------

signoff has no device kind for the kit's isolbox, so LVS and extraction read ``build/layout/sampling_core_lvs.sp``, the schematic with its four isolbox lines left out. The wells are drawn as the kit's generator draws them and are checked by the DRC deck, but the extracted netlist does not carry their junctions. The switch figures are therefore also quoted from the schematic, with the isolbox sizes taken from the layout.
