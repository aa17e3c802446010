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
- The trim node reaches its Metal5 sheet through Metal4 under the sheet with a row of vias, a 2 um riser, and Metal4 along its riser inside the row, because the discharge current crosses that path before the trip stage's gate (failures/sampling_core_range_with_resistance.rst).
- Each switch has an always-off copy of xs (xx, gate and bulk on vss) from the opposite input to its own top plate, drawn on the substrate between its two wells, so the input's feedthrough onto the held plates is common to both plates. Its top plate then shares its track with the dummy's drains, and both inputs' tracks run beneath it.
- xs and xin with xk share one isolated p-well, and the cascode xc has its own, each with a dummy at both ends and a tap. xtop and xch share an n-well tied to ct.
- The clock buffer and the trim bias (its 18.5 kohm rppd resistor, the 1 pF and 25 fF capacitors) sit below the axis, under the input straps.

Feeds and decoupling
--------------------

Every shared pin sits on the axis, and each channel reaches it through straps of its own that are drawn in the channel cell and end at the axis. Channel A's feeds are therefore the exact mirror of channel B's, resistance included, and the two halves of each strap meet only at the pin.

- The inputs run below the row, where no clock or edge net lies, in Metal5 with Metal4 beside it (7 um wide), and rise to each switch's input track on a 3 um Metal3 riser. The vss strap lies between them and the row.
- At the axis the input straps cross the risers of clkr, vbn, vbp and vddc from the clock buffer. A Metal4 sheet on vss lies between them there.
- vss is a 6.2 um Metal2 strap under the whole row, merged with the row's vss track, with Metal3 beside the input risers. A 4 um Metal3 spine runs up beside the axis to the decoupling.
- vddc is a 3.3 um Metal2 and Metal4 strap along the top of the row, joined by via rows wherever no riser stands. vdd runs 4 um wide in Metal4 and Metal5 along the top of the core to the switches' riser, which is 2 um wide from just above the row.
- The bias lines step from the trim bias's risers onto the axis above the clock's riser, so both channels' halves of vbn and vbp start at x = 0 as well.
- Each channel has 5.5 pF from vddc to vss (four 30 um cap_cmim, xdca and xdcb in the schematic) between the axis and its trim bank. Its TopMetal1 sheet drops onto the vddc strap right below it, and its Metal5 sheet reaches the vss spine. A sampling edge draws about 1.3 pC from vddc (1.26 pC from 6.9 to 7.6 ns in a copy of the edges deck at typ, extracted core of commit 0d50a22), and the decoupling is about five times the capacitance that this charge stands for.

========== ======== ================
Pin        Layer    y on the axis
========== ======== ================
vdd        Metal4   150.1 um
vddc       Metal4   66.8 um
vss        Metal2   -33.0 um
vinp       Metal5   -40.5 um
vinn       Metal5   -48.5 um
clk_in     Metal2   -150.6 um
========== ======== ================

Results
-------

The core measures 694.5 um x 315.4 um (0.219 mm2). The kit's DRC deck finds no error, LVS matches 414 devices and 27 ports, and Magic extracts 4104 fF of wiring (``signoff run signoff/core.toml`` at commit add23fa, which also shows the planted layout fault caught by LVS). The table is the edges bench of that run, on the extracted netlist (parasitics "c"). Its delays are channel A's switch gate falling after the sampling clock edge.

========== ========================= ========= ========= ========= ==========
Corner     Range either side of 32   Code 0    Code 32   Code 63   A - B at 32
========== ========================= ========= ========= ========= ==========
typ        85.3 ps                   1.041 ns  1.129 ns  1.214 ns  -2.7 ps
slow       96.8 ps                   1.562 ns  1.669 ns  1.766 ns  -3.0 ps
slow_cold  98.9 ps                   1.507 ns  1.613 ns  1.712 ns  -3.6 ps
fast       68.6 ps                   0.756 ns  0.827 ns  0.895 ns  -2.5 ps
========== ========================= ========= ========= ========= ==========

The limit is at least 60 ps of range. The ranges are within 2.1 ps of the clean-clone run of commit 1bf370a, before the feeds. Against the extraction of that layout, clkr carries 4.6 fF more and the trim node 14.4 fF more (its riser crosses the vddc strap, and its path to the bank is wide). The latest edge is channel B's at slow, code 63, 1.770 ns after its clock edge. Decision 1 is taken 2.5 ns after the sampling clock edge, so the held plates have at least 0.73 ns to settle (failures/sampling_core_extracted_edge.rst).

The full 64-code trim bench on the merged extracted core, in the clean-clone ``.ci/run`` of commit 79b3403 (the layout of add23fa), gives:

========== ========================= ============ ===============
Corner     Range either side of 32   Largest step Non-monotonic
========== ========================= ============ ===============
typ        85.4 ps                   2.96 ps      0
slow       96.5 ps                   3.55 ps      0
slow_cold  98.8 ps                   3.53 ps      0
fast       68.7 ps                   2.36 ps      0
========== ========================= ============ ===============

The step limit is at most 5 ps. The same run gave a skew at code 32 of -2.37 ps mean and 5.92 ps sigma over 20 mismatch samples at typ (3 sigma -20.13 to +15.38 ps, which misses the +-15 ps row, failures/sampling_core_skew_budget.rst), so the trim needs 67.8 ps either side of code 32 to cover 50 ps of injected skew as well. On the wells view the largest switch voltage is 1.426 V at typ, 1.311 V at slow, 1.337 V at slow_cold and 1.532 V at fast against the 1.6 V limit, and the held-sample THD at 24 MHz is -74.9 dBc at slow and -73.0 dBc at slow_cold.

Wire resistance
---------------

CI extracts capacitance only, so ``make rc`` checks the wiring's resistance outside it. It extracts the core with parasitics "rc" from a copy of ``signoff/core.toml`` under ``build/rc``, runs the edges bench at typ and fast, and compares the switch gates' A - B difference at code 32 with the capacitance-only figure. Magic reduces a mirrored net's resistor network in another order, so the same layout flipped about the axis gives an A - B that differs by 0.5 to 2 ps. The check therefore extracts both orientations and judges their mean. It also solves the extracted resistor network from each input pin to its switch's source fingers, tied together. The bounds are 1 ps on the A - B shift and 2 ohm between the channels' input resistances.

The run at commit add23fa (``make rc``, 20 min and 38 CPU-minutes) gave these figures:

========== ========= ============= ============== ======== ===========
Corner     c         rc as drawn   rc mirrored    rc mean  mean - c
========== ========= ============= ============== ======== ===========
typ        -2.74 ps  -3.03 ps      -3.67 ps       -3.35 ps -0.61 ps
fast       -2.52 ps  -2.67 ps      -3.16 ps       -2.91 ps -0.40 ps
========== ========= ============= ============== ======== ===========

========== ======= ============== ==============
Input      Pin     Channel A      Channel B
========== ======= ============== ==============
p switch   vinp    10.51 ohm      10.52 ohm
n switch   vinn    11.38 ohm      11.39 ohm
========== ======= ============== ==============

Before the feeds (commit 56b4e7d), the same check gave 174.1 ohm and 219.4 ohm for channel A against 6.0 ohm and 6.2 ohm for channel B, whose pins then sat on its own input tracks, and an A - B of phi at code 32 of +94.3 ps at typ (as drawn only). Those 6 ohm are about what the switch's own input track and stubs still add.

Resistance still takes 8 to 9% off the trim range, in both channels alike. As drawn it gives 78.6 ps at typ and 62.6 ps at fast (mirrored 78.5 ps and 62.4 ps), against 85.3 ps and 68.6 ps without it. Before the trim node's path to its sheet was widened, it took 14 to 16%, and what is left is in the trim's vss stubs (failures/sampling_core_range_with_resistance.rst).

Input feedthrough
-----------------

The merged extracted netlist (``make pex``) holds these couplings from the inputs onto the held plates in wiring alone. The intrinsic feedthrough of the off xs is in its model, and its copy xx has the same size and, in hold, the same bias.

========== ======= ====================== ======================
Plate      Input   Before copies, 0d50a22 With copies, add23fa
========== ======= ====================== ======================
topap      vinp    4.38 fF                6.18 fF
topap      vinn    0                      4.05 fF
topan      vinp    0                      6.16 fF
topan      vinn    4.16 fF                4.13 fF
========== ======= ====================== ======================

The net differential coupling, (C(vinp, topap) - C(vinn, topap)) - (C(vinp, topan) - C(vinn, topan)), falls from 8.54 fF to 0.10 fF, against the aim of about 0.3 fF. About 2 fF on each plate is now common to both, mostly from the vinp track, which now runs beside both top-plate tracks, and the comparator rejects it only as far as its common-mode rejection goes. Each top plate carries 13.0 fF of wiring against 5.6 fF before. The thd bench has not been run with the copies, and the top-plate stubs are not shielded.

Isolated wells
--------------

signoff has no device kind for the kit's isolbox, so LVS and extraction read ``build/layout/sampling_core_lvs.sp``, the schematic with its four isolbox lines left out. The wells are drawn as the kit's generator draws them and are checked by the DRC deck, but the extracted netlist does not carry their junctions. The switch figures are therefore also quoted from the schematic, with the isolbox sizes taken from the layout.
