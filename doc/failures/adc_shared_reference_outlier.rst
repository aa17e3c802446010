Code 2.2 LSB off its fit with one shared reference
==================================================

What failed
   A typical adc run of the first circuit, with ``set xtrtol=7``, gave one code 2.2 LSB off its sine
   fit. An earlier run at trtol 1 had shown no code beyond 0.7 LSB, so the looser time step was
   suspected.

Cause
   Both channels then drew on one vref pin. A channel's reset returns every bottom plate to vref while
   its switch holds the top plates, and that charge (about 0.9 pC) comes from the shared decap while
   the other channel is deciding. We ran the settling deck once with both channels on one pin, one
   bond wire (5 ohm, 1 nH) and the first circuit's 78 pF (scratch run, typ, schematic). Channel B's
   reference at its decision 6, just after A's reset, was 3.2 LSB off for 511 units of imbalance,
   and under 0.08 LSB at every other decision. An input near full scale puts nearly every unit on one
   side, so a code of that run could move by about 2 LSB, as seen.

Fix
   Each channel has its own vref pin, bond wire and 78 pF decap. With that the settling bench reads
   at most 0.072 LSB at typ and 0.032 LSB at slow_cold over both channels and both loop times
   (schematic). The whole-macro runs of the new circuit at reltol 1e-4 and ``xtrtol=7`` are listed
   in ``adc_bench_runtime.rst``.
