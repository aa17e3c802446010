Latch decided before the preamp had moved
=========================================

What failed
   The first version of the present core had offsets beyond +-40 mV in 3 of 6 mismatch samples
   at every common mode (stand-alone deck, typ, schematic). With 40 mV on the inputs the wrong
   side still won.

Cause
   lp and ln start at vdd and are held there by xlh1/xlh2 while dq is low. Those hold-ups were
   2 um long-gate PMOS against a 4 um clocked tail and a 2 um NMOS pair, so the latch pulled both
   outputs to about 0.85 V within 0.1 ns of the edge, before dq had risen, and its own mismatch
   decided.

Fix
   The hold-ups are 6 um at 0.13 um and the latch NMOS pair 3 um at 0.3 um, so the outputs stay
   near vdd until dq passes about vdd - |Vtp|. The offset sigma at 0.2 V fell to 6 mV over the same
   6 seeds, mostly the latch's, and the narrow PMOS tail brought the latch's share down further.
