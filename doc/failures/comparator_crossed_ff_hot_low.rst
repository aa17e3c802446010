Comparator set bit 1 in the low phase at ff_hot_low
===================================================

What failed
   At the crossed corner ff_hot_low (ff, 1.08 V, 85 C, bcs passives) the comparator bench gave
   resolve_ns = 99. Every case at 0.2, 0.3 and 0.4 V of common mode read late or wrong, while
   0.5 to 0.6 V resolved in 0.57 ns (schematic). The inputs were fair (0.97 to 0.98 mV).

Cause
   The second decision was right. Bit 1 had already been set on the wrong side in the low phase
   before it. In the 0.2 V, +1 mV case the first decision set setn, and setn stayed high for
   0.2 ns after clk fell (2.36 ns), because lp only came back up once dq1 had emptied through
   xpr1 and xlh1 turned on (2.51 ns). sel1 rose at 2.50 ns, when the bench's bridges change the
   pointer at ff, so the bit 1 set stack saw setn and sel1 high together. Its xn node fell to
   0.21 V, and dn1 and its keeper finished the flip before the second edge (dn1 at 1.08 V by
   3.4 ns). Near 0.5 V the overlap was shorter and dn1 only crept to 0.2 V, so those cases passed.
   Hot ff devices, the low supply and the 0.195 ns bridge delay leave the least time between the
   falling clock and the pointer, which is why the locked corners missed it. The bench was right
   and the circuit was at fault.

Attempts
   - A 2 um PMOS from each of lp and ln to vdd, gated by clk, with the setpb/setnb precharge at
     2 um (not kept). It met resolve at ff_hot_low (0.593 ns) and slow_cold (0.857 ns), but at typ
     the largest late offset change over 20 mismatch samples rose from 0.077 to 0.128 LSB against
     the 0.15 LSB row (schematic). The likely cause is that the two pull-ups turn off at slightly
     different points of the rising clock, before the preamp has moved.

Fix
   xeq, one 2 um PMOS gated by clk, shorts lp to ln as soon as clk falls. Both sides meet near
   mid-rail, which turns xdp and xdn off without waiting for dq, and xlp1/xlp2 then pull both up.
   A single device cannot let go of one side before the other. The setpb/setnb precharge
   went from 1 to 2 um so the set lines fall sooner. In the same case setn now falls through half
   rail at 2.46 ns, is at 0.12 V when sel1 crosses half rail, and xn of bit 1 dips only to 0.97 V
   (the bench's resolve deck for that case with internal nodes written out, ff_hot_low, schematic).
   The bench now also fails a case whose cleared side rises above 0.2 of vdd, which the 0.5 V
   cases here reached by the end of their record without failing.

   The comparator bench now gives these worst resolve times (schematic, after the step fix in
   comparator_bench_step.rst):

   ================  ========
   corner            ns
   ================  ========
   typ               0.551
   slow              0.897
   slow_cold         0.856
   fast              0.380
   ff_hot_low        0.592
   ss_cold_high      0.532
   ss_passives_bcs   0.886
   ff_passives_wcs   0.385
   ================  ========

   The extra load on lp, ln, setpb and setnb costs about 30 ps at the slow corners. Over 20
   mismatch samples at typ the offset sigma is 5.33 mV, offset_ratio 0.157 and late_offset_lsb
   0.102 (was 0.077), against the 0.3 and 0.15 rows. The input capacitance in reset is still 18.3
   to 19.1 fF a side over typ, slow_cold and fast (AC run of the core alone, schematic).

