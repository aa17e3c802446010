Skew between channels over its budget
=====================================

What failed
   Twenty mismatch samples at typ (seeds 1 to 20, code 32 on both channels, the skew bench) gave a skew with a mean of -0.4 ps and a standard deviation of 8.7 ps on the extracted core, so 3 sigma spanned -26.4 to +25.6 ps against the row's 15 ps. The schematic core had given 5.4 ps. The trim's range of 68.0 ps either side of code 32 at fast then did not cover 50 ps of injected skew plus that spread.

Cause
   We timed each node of both channels in the same 20 samples with a copy of the skew deck on the extracted netlist (crossings of vdd/2, the switch gate at vcm + 0.45 V, edge 3 for A and edge 11 for B) and took the standard deviation of each stage's share of A minus B. The After column is the same run on the core as fixed below. The wiring is not the cause: channel A is the mirror of B, every net of one channel carries the same capacitance as its twin to within 0.02 fF, and no coupling differs by more than 0.2 fF.

   ==================================== ========= =========
   Stage                                Before    After
   ==================================== ========= =========
   clkr to x (retimer)                  2.8 ps    2.1 ps
   x to the trim node at vdd/2          1.5 ps    2.0 ps
   trim node to o2 (trip stage)         8.9 ps    1.5 ps
   o2 to phi (two inverters)            0.9 ps    1.0 ps
   phi to the switch gate               0.4 ps    0.7 ps
   whole edge                           8.7 ps    2.95 ps
   ==================================== ========= =========

   Repeating three seeds with the mismatch of one device group at a time (the others with mm_ok=0) put 5.2 ps in the trip stage's load switch xce alone, 1.6 ps in the six diodes xcn, 1.8 ps in the o2 inverter and 0.05 ps in the 24 PMOS copies of the load. xce (3 um at 0.13 um) sees about 1 V from source to drain while o1 rises, so it runs saturated and sets the load current, not the mirror behind it. Its 2 nm of length sigma and 3.5 mV of threshold sigma move that current by a few percent, and o1's slow rise turns that into picoseconds. On the extracted core o1 also carries 40 fF of wire, which stretches its rise further than on the schematic.

Fix
   - xce is 12 um at 0.4 um, the same W/L, so it still sets the load but matches about three times better. The trip comes earlier, which alone moved the edge at code 32 17 ps earlier at typ in the scratch deck.
   - The retimer's slave pass gates and q's driver are 0.2 um long at 1.5 times the width, and so is the trim's o2 inverter.
   - Lengthening the trim's switch, precharge device and o2 inverter further (0.2 and 0.3 um) gave 3.5 ps against 3.2 ps in the same nine-seed scratch run and added 23 ps of delay, so it was not kept.

   The earlier trip took about 8% off the trim range, and the bias resistor was lengthened to restore it (sampling_core_trim_range_trip_load.rst). The clock supply vddc draws 0.558 mA on average from 5 to 25 ns of the skew deck at typ, against 0.533 mA before (mean of the 20 samples, extracted). The skew bench now gives a mean of -1.2 ps and a standard deviation of 2.95 ps, so 3 sigma spans -10.1 to +7.6 ps (signoff sim signoff/adc.toml skew --corner typ, 20 samples, extracted core).

   The switches' top plate and input tracks then moved to the first tracks of the row
   (core_input_coupling.rst), which shifted every track below them. On that layout the clean-clone
   run of both configurations gave a mean of -0.9 ps and a standard deviation of 3.65 ps, so 3 sigma
   spans -11.9 to +10.1 ps, and the trim needs 61.9 ps at fast, where it has 68.8 ps.

   Two later changes of the extracted netlist drew every sample anew. With each device's fingers
   merged into one instance (``make pex``) a whole signoff run gave a mean of +1.0 ps and a
   standard deviation of 4.33 ps (3 sigma -12.0 to +14.0 ps). With the retimer's input gate
   widened as well (``retimer_setup_drawn.rst``) the clean-clone CI run of commit 8c16ded gave a
   mean of -1.08 ps and 4.99 ps, so 3 sigma spans -16.05 to +13.89 ps and the row is missed. One
   sample lies at -16.4 ps (A 7 ps early, B 9 ps late), and the other 19 give 3.75 ps. The merged
   instance draws one width offset for all its fingers, where Magic's netlist draws one a finger,
   so it is the more pessimistic of the two. For the starving device alone (4 nm on 20 fingers of
   2 um, about 600 ps of the delay following its current) that would add about 1.7 ps of skew
   sigma, an estimate that was not simulated. The trim still covers 50 ps plus
   this 3 sigma at fast (68.8 ps against 66.1 ps). The row stays in signoff/pending until the
   retimer's and the trim node's shares (2.1 and 2.0 ps above) come down.

   To see where the present sigma sits, the first 10 sample decks of that CI run were run again
   with the mismatch of all MOS but one group turned off (mm_ok=0 on the others, which keeps each
   sample's draws). Groups follow each device's drain and source nets (scratch decks, not
   committed). Standard deviation of A minus B over the 10 samples:

   ==============================================  ==========
   Group                                           Skew sigma
   ==============================================  ==========
   retimer, local clock inverters                  1.33 ps
   retimer, master                                 0.61 ps
   retimer, slave pass gates and keeper            1.57 ps
   retimer, q and x drivers                        1.03 ps
   trim, precharge, switch and starving device     1.72 ps
   trim, trip stage (xcn, xcl, xce)                2.00 ps
   trim, o2 and o3 inverters                       1.40 ps
   trim, capacitor bank switches                   0.10 ps
   bootstrapped switches                           1.50 ps
   clock buffer, trim bias, all MOS off            0.10 to 0.16 ps
   ==============================================  ==========

   The whole retimer gives 3.01 ps and the whole trim 3.22 ps in the same samples. No group
   dominates, so the next step is more area over several of them, weighed against the delay and
   the power that it adds.
