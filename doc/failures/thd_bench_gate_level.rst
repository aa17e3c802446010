Held-sample bench loses the sampling edge on the wells view
===========================================================

What failed
   The thd bench on the wells view (the extracted core with its isolbox lines added back) stopped at
   slow with "3 sampling edges follow the clock edge at 281.20 ns". The bench found each frame's
   sampling edge where the switch gate falls through vcm + 0.45 V (1.05 V).

Cause
   The wells' junctions load the switch's well node, and the boosted gate then stands about 0.82 V
   above the input while tracking at slow (1.08 V supply), against about 0.88 V without them. With
   the input at 0.2 V the gate sits at 1.03 to 1.05 V for the whole frame, so it hovers about the
   bench's level and crosses it several times or never. The switch itself works: the boot
   capacitor recharges to vdd in every hold and the gate follows the input while tracking (a debug
   run of the same deck, 130 ns, saving the gate, both boot capacitor plates and the cascode
   node).

Fix
   The bench takes the sampling edge where the gate falls through vcm (0.6 V), which a gate at
   least 0.8 V above a 0.2 V input always crosses once, from far above. The reads that follow the
   edge by 1 ns move by the 20 to 30 ps that the gate takes from 1.05 V to 0.6 V.
