Held residue moved by the input during a conversion
===================================================

What failed
   The thd bench now reads how far the held differential of channel A moves from each decision to
   decision 11 while the input goes on at 24 MHz and -1 dBFS and the bottom plates are driven
   through the conversion. On the present extracted core it moves by up to 1.30 of decision 7's
   redundancy and 1.74 LSB from decision 8, against 0.1 of redundancy and 0.15 LSB in the
   ``held_drift`` and ``held_drift_late`` rows.

   ==========  ==========================  ====================  ==========================
   corner      decisions 1 to 7            from decision 8       worst decision 1 to 7
               (of redundancy)             (LSB)                 (units)
   ==========  ==========================  ====================  ==========================
   slow        1.304                       1.737                 2.61 of 2 (decision 7)
   slow_cold   1.304                       1.738                 2.61 of 2 (decision 7)
   ==========  ==========================  ====================  ==========================

   Both come from ``signoff sim signoff/adc.toml thd --corner slow`` and ``--corner slow_cold`` of
   commit 5774a59, on the extracted core. The worst drift of each of decisions 1 to 10, in units,
   was 2.63, 3.09, 3.22, 3.25, 3.11, 2.91, 2.61, 1.74, 1.19 and 0.61 at slow, and within 0.1 units
   of these at slow_cold. THD stayed at -76.98 dBc (slow) and -76.63 dBc (slow_cold).

Cause
   Each input is coupled to its own held top plate by 4.45 fF (p) and 4.18 fF (n) of wiring,
   most of it inside the switch's own fingers, and the off switch adds its overlap and junction.
   About 0.35% of the input's movement reaches the held plate. The differential input moves by up to
   0.76 V between decisions 8 and 11 at 24 MHz and -1 dBFS, and by up to 1.3 V from decision 6.

Fix
   Not made here. The layout is being changed to cancel the switch's feedthrough with
   cross-coupled off dummies from the opposite input and to shield the stubs, which asks for about
   0.3 fF of net differential feedthrough. The two rows stand in ``signoff/pending`` until then.

Measurement
   The drift record is a second transient of the thd bench, 24 samples holding 23 input cycles
   (23.96 MHz), with the plates kept down through decision 11. Each DAC step is taken out as the
   jump of one cubic fitted across the quiet stretches either side of its driver edge (1.3 ns
   after the edge, 0.1 ns before the next), so what couples in while a step settles stays in the
   drift. The DAC unit is read from the same frame's jumps, which makes the figure independent of
   the top-plate parasitic. On a synthetic record of 3 mV of coupled sine and steps that settle
   with 0.1 ns the bench reads the drift to 0.0013 units (``tests/test_thd.py``).

   The drift record runs at reltol 3e-3 with the same 50 ps step bound as the THD record. On three
   frames at slow its drifts agreed with those at reltol 3e-4 to 0.02 units at decision 1, 0.005
   units at decisions 2 to 7 and 0.001 units from decision 8 on, at 0.43 of the CPU time. A 250 ps
   step bound saved another quarter but moved decisions 1 and 2 by up to 0.17 units, so it was
   dropped.

   The thd bench now takes 519 s of CPU at slow and 594 s at slow_cold (one thread each, with other
   simulations running), where the THD record alone took 373 s at slow in the same conditions
   (commit 56b4e7d). It is still over the plan's 6 minutes.
