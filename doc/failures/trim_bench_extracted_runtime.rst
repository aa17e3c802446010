Trim bench too slow on the extracted core
=========================================

What failed
   Once the sampling core was simulated as extracted, the trim bench took 1379 s of CPU at fast and 1417 s at slow_cold for its 64 codes, against a budget of 5 minutes a corner.

Cause
   A code is one transient of about 1500 time points (1529 for 13.1 ns at slow_cold), and 92% of its time goes into loading the matrix, that is evaluating the devices (21.7 s of 23.6 s for one code). The time step is set by the truncation error nearly as often as by the 10 ps bound. With a 40 ps bound the number of points fell by only 20% (1090 to 867) while the delays moved by up to 1.6 ps (slow_cold, extracted, one-cycle stimulus below).

   The stimulus cannot be made shorter without moving the delays. With one track cycle a channel in place of two, the trim node of channel A reached only 0.69 V at code 63 by the sampling edge, and the delays fell by 32 to 42 ps at code 0 and by 179 to 199 ps at code 62 (slow_cold, extracted). Even after two cycles the node is 20 mV below vddc and still rising with a time constant of about 0.75 ns, so the bench's delays depend on the length of its track phase.

Fix
   Two changes leave every time point of every code as it was:

   - The code bits are set with ``alter`` on the bit sources, so the netlist is no longer parsed again for each code.
   - Each transient stops once channel B's gate has crossed its level, so the window only bounds the slowest edge (about 11.05 ns at slow_cold, 9.7 ns at fast, of 13.1 ns).

   At codes 0, 1, 31, 32, 33, 62 and 63 of both channels the delays are identical to the last femtosecond to those of the earlier deck, at fast and at slow_cold (hand runs on the extracted netlist). Together the two changes take a fifth to a quarter off the time of a code. The whole sweep took 1137 s at fast and 1095 s at slow_cold (one thread, on a loaded machine), where the earlier deck took 1379 s and 1417 s, with the same figures.

   Later ``signoff sim`` runs of the same deck, one thread each at 99% of a core on a shared machine, gave these figures (extracted):

   =========  =======  ========  =======  ============  ================  =======
   corner     minutes  range_ps  step_ps  step_mean_ps  nonmonotonic      skew_ps
   =========  =======  ========  =======  ============  ================  =======
   typ        24.3     87.12     3.00     2.81          0                 -2.62
   slow       22.6     104.47    3.86     3.47          0                 -1.93
   slow_cold  22.4     102.32    3.66     3.37          0                 -2.99
   fast       21.7     68.04     2.30     2.21          0                 -2.23
   =========  =======  ========  =======  ============  ================  =======

Attempts
   We tried to start every code from a DC operating point in the tracking state (clock static low,
   both requests asserted, ``.nodeset`` on qa and qb, no uic) and to time only one channel's first
   sampling edge in each transient. The retimers do start as the frame leaves them. The slave holds
   q at vddc and the master follows the asserted request (fast and slow_cold, extracted). The
   delays, though, are far from the settled reference below. At fast they are 21.0 ps long at
   code 0, 6.2 ps long at code 32 and 8.9 ps short at code 63, alike in both channels. At
   slow_cold the switch gate starts at 1.00 V, under the 1.05 V level of the edge, so no edge is
   found at all.

   Three states of the macro's frame have no DC solution:

   - The floating plates of the unselected bank units. The hold leaves each plate near vss, and
     it rides up with the trim node to 1.13 V (fast) when the track phase precharges the node. A
     DC solution leaves it at vss through the off switch's leakage. During the discharge the plate
     is then pulled below vss until its switch and junction clamp it, and the unit joins the trim
     node. Setting the 63 plates of channel A to 1.13 V by hand took 29 ps off the delay at code 0
     (fast, scratch run).
   - The boot capacitors of the switches. While tracking, the switch gate sits at 1.62 V (fast)
     on the charge that the hold put on the boot capacitor. DC gives 1.25 V at fast and 1.00 V at
     slow_cold.
   - The shared bias. The drawn clock lines couple to vbn (3.9 fF from clkb, 2.9 fF from clkr and
     1.3 fF of opposite phase from the clock buffer's first stage), so vbn steps by about 3.5 mV
     at every clock edge (fast). With the clock running it settles, with a time constant of about
     5.5 ns, to a ripple centred on its DC value. Before a rising edge it then sits 1.7 mV below the DC
     solution at fast and 1.3 mV below it at slow_cold. Setting vbn and vbp to their clocked
     values by hand moved the delay by 1.6 to 2.3 ps (fast).

   The plates and the boot capacitors can only be set by running the frame's hold and track
   phases, and the shared bias only by running the clock for several of its time constants.

   We also timed both channels on the same edge, which would halve the transients. The two
   discharges then kick the shared bias together, and every delay falls by about 21 ps (fast).

Reference
   The reference was made by hand on the extracted netlist at fast and slow_cold. Both channels
   start in hold and the clock runs from 1.2 ns. Channel A is held until four cycles before its
   edge, tracks for four cycles as in the macro's frame, and samples on the 17th rising edge.
   Channel B does the same and samples 12 cycles after A. With 24 cycles of clock before A's edge
   in place of 16, the delays at codes 0 and 63 moved by at most 0.05 ps, so the reference is
   settled. It took 113 to 117 CPU-s a code.

   Delay from clk_in to the switch gate crossing vcm + 0.45 V (ps, extracted):

   ====  =======  =======  =========  =========
   code  A fast   B fast   A slow_c.  B slow_c.
   ====  =======  =======  =========  =========
   0     690.888  690.920  1473.74    1473.86
   1     693.059  693.092  1477.03    1477.16
   31    758.892  759.020  1579.53    1579.73
   32    760.957  761.014  1582.91    1583.11
   33    763.227  763.223  1586.34    1586.52
   62    827.014  827.135  1689.27    1689.66
   63    829.238  829.369  1692.89    1693.15
   ====  =======  =======  =========  =========

   The present bench, run by hand at the same codes, differs from it as follows (present minus
   reference, ps):

   ====  ======  ======  =========  =========
   code  A fast  B fast  A slow_c.  B slow_c.
   ====  ======  ======  =========  =========
   0     -0.61   +0.52   -0.64      +0.36
   1     -0.66   +0.65   -0.62      +0.43
   31    -0.64   +1.46   -1.88      +0.67
   32    -0.60   +1.58   -2.11      +0.68
   33    -0.70   +1.56   -2.01      +0.67
   62    -0.86   +2.59   -9.32      -4.35
   63    -0.84   +2.58   -9.77      -4.60
   ====  ======  ======  =========  =========

   - Channel A reads about 0.6 ps short at low codes. Its edge comes only two cycles after the
     clock starts, when the shared bias is still about 0.8 mV above its clocked level (fast),
     which accounts for most of that.
   - At slow_cold the high codes read up to 9.8 ps short. The error grows with the bank's
     capacitance, as it should if two track cycles leave the trim node short of vddc (20 mV at
     code 63, above). The reference's range either side of code 32 is 109.2 ps at slow_cold,
     where the present bench gives 102.3 ps. At fast it is 68.28 ps against 68.04 ps.
   - Channel B reads long because its edge comes one cycle after A's discharge has kicked the
     shared bias. The reference's skew at code 32 is -0.06 ps at fast and -0.20 ps at slow_cold,
     where the bench gives -2.23 and -2.99 ps.

Open points
   - We found no stimulus that keeps the frame's state within the 5 minute budget on this core.
     The operating-point route took 136 CPU-s for 7 codes at fast, with two transients of 4.2 ns
     a code (about 540 time points each), which comes to 21 minutes a corner. With the clock edge
     moved up and each transient stopped at its edge we estimate 6 to 10 minutes a corner, before
     its start state is put right.
   - A sweep on the reference's schedule would take about 2 CPU-hours a corner. With 8 cycles of
     clock before A's edge and B 8 cycles after A (68 to 94 CPU-s a code), the delays at codes 0
     and 63 are still up to 0.36 ps off for A and 0.54 ps for B at slow_cold, and 0.10 and
     0.14 ps at fast.
   - The bench keeps its present stimulus, and its figures carry the errors in the table above.

Merged fingers
   With each device's fingers merged into one instance (``make pex``) and reltol 3e-4, the
   bench takes 9.3 to 10.1 minutes a corner, measured in a whole ``signoff run`` of adc.toml at commit 519e2bc with
   four simulations at a time beside four others on this machine (140 CPU-minutes for the
   configuration). The stimulus and its errors above are unchanged. That is still twice the
   plan's 5 minutes, but CI as a whole fits its budget.
