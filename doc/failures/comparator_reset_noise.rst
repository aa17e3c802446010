Comparator noise over 300 uV once reset noise is counted
========================================================

What failed
   The noise estimate held dq1/dq2 and di1/di2 with sources while their reset devices were off,
   so the kT/C that reset leaves on them was missing. With it added, the comparator of 56b4e7d gave
   315.8 uV at typ (287.2 uV from the PMOS preamp, 131.5 uV of reset noise), and 330 uV for the
   PMOS path and 338 uV for the NMOS path at slow, against the 300 uV row (comparator bench of
   c775531; typ through ``signoff sim signoff/adc.toml comparator --corner typ``, slow from the
   bench's own functions run outside signoff; schematic).

Cause
   Each dq node holds about 31 fF in reset, which leaves 0.52 mV of differential noise at typ, and
   the preamp's gain where the latch lets go is only 3.95 at 0.2 V. The latch is clocked, so it
   takes over after a fixed time and the gain does not grow with a longer integration.

How the estimate is made
   The bench now adds to each path's preamp noise:

   - the capacitance of each of dq1, dq2, di1 and di2 in reset, from the imaginary part of its
     admittance in an .ac run at the path's common mode (0.2 V for the PMOS path, 0.6 V for the
     NMOS path);
   - the preamp's gain where the latch lets go, from two transient decisions at +1 mV and -1 mV.
     The latch lets go once the mean of lp and ln falls below 0.8 vdd, and the gain is the change
     of the dq difference there over the change of the input;
   - the share of a di offset that reaches dq by then, from a differential charge of 30 aC put on
     di1/di2 10 ps after reset lets go, in both signs.

   The reset noise is the root-sum-square of kT/C over the four nodes, with di's two terms scaled by
   that share, divided by the gain. It is added in power to the preamp's noise, and noise_uv is the
   worse path. The bench prints every term.

Fix
   The design of 81540bd (tried first with the bench's functions at slow, outside signoff):

   - The latch NMOS pair at 0.2 um in place of 0.3 um took 80 ps off the resolve time at slow
     (0.970 to 0.888 ns), which the next steps spend.
   - 8 fF of MIM on each dq node and 4 fF on each di node lengthen the integrations. At slow the
     PMOS path fell from 308 to 286 uV.
   - The fold PMOS are 4 um wide, which raised the gain into dq at 0.6 V from 2.9 to 6.0 at slow,
     and the NMOS path fell from 323 to 278 uV.
   - The PMOS pair is 25/0.13 um, for the input capacitance. The NMOS pair stays 14/0.35 um, since
     at 0.13 um or 0.25 um it made the 0.4 to 0.5 V decisions at slow_cold 40 to 140 ps slower.

   Tried and not kept, at slow: a narrower PMOS tail (gain unchanged, resolve 1.002 ns), wider
   hold-up devices xlh1/xlh2 (resolve 1.046 ns) and a narrower latch tail (resolve 1.019 ns).

   ``signoff sim signoff/adc.toml comparator --corner typ,slow,slow_cold,fast`` of b55b486,
   schematic:

   =========  ==========  ===========  =========  ============
   corner     PMOS path   reset noise  NMOS path  noise_uv
   =========  ==========  ===========  =========  ============
   typ        249.6 uV    118.2 uV     249.3 uV   276.2 uV
   slow       249.5 uV    134.7 uV     277.9 uV   283.6 uV
   slow_cold  202.9 uV    119.8 uV     217.7 uV   235.6 uV
   fast       255.8 uV    112.0 uV     242.0 uV   279.2 uV
   =========  ==========  ===========  =========  ============

   The first three columns are the PMOS path's preamp and reset terms and the NMOS path's total.
   Its cost is supply power, 243 uW at typ in place of 216 uW. The crossed corners were not rerun.
