Crossed corners
===============

The locked corners pair slow transistors with a low supply and fast ones with a high supply. The
specification's ranges (1.08 to 1.32 V, 0 to 85 C) and the kit's passive corners also allow the
crossings below, which ``corners/crossings.toml`` defines for ``make crossed``. The target runs each
block's shortest bench once at each crossing and at slow_cold, without mismatch samples, outside CI.

=================  =======  ======  =====  ========
Crossing           Process  Supply  Temp   Passives
=================  =======  ======  =====  ========
slow_cold          ss       1.08 V  0 C    wcs
ss_cold_high       ss       1.32 V  0 C    wcs
ff_hot_low         ff       1.08 V  85 C   bcs
ss_passives_bcs    ss       1.08 V  85 C   bcs
ff_passives_wcs    ff       1.32 V  0 C    wcs
=================  =======  ======  =====  ========

What failed
-----------

- The comparator at ff_hot_low decided 1 mV wrongly at 0.2 to 0.4 V of common mode in its first
  form, where every locked corner passed. The first decision's set signal outlived the falling
  clock edge, and the pointer's move to bit 1 let it set that bit before the decision was taken.
  The latch is now equalised as the clock falls (``doc/failures/comparator_crossed_ff_hot_low.rst``),
  and the comparator bench fails a case whose cleared side rises above a fifth of the supply.
- The comparator's noise estimate, which now counts the reset kT/C of its preamp outputs, is
  307.7 uV at ff_hot_low, 7.7 uV over its 300 uV share, where every locked corner meets it (it was
  316 uV there before the reset noise was counted and the preamp was changed). It is listed in
  ``doc/failures/comparator_noise.rst``; the crossing is not a locked corner and is not in CI.
- Nothing else failed in the latest run.

Results
-------

The tables come from one run of every bench at every crossing on commit 9e96fa5, as ``make
crossed`` runs them (``signoff sim corners/adc.toml BENCH --corner C --samples 0``): the sampling
core extracted with the axis feeds and the feedthrough copies, the soa bench on its wells view, and
the comparator and settling benches on the schematic with the extracted switch on each top plate.
``make crossed`` itself, run on commit 79b3403, gave the same figures and exited non-zero with
"crossed runs that failed: comparator.ff_hot_low", because the comparator's noise row is missed
there.

Comparator (resolve of 1 mV, the worst of its 16 cases, the noise estimate with reset kT/C, and
the input capacitance a side with clk low and clk high):

=================  ==========  ==========  =========  ==========
Crossing           resolve     noise       cin low    cin high
=================  ==========  ==========  =========  ==========
slow_cold          0.960 ns    235.6 uV    42.0 fF    85.2 fF
ss_cold_high       0.541 ns    260.2 uV    41.6 fF    95.4 fF
ff_hot_low         0.582 ns    307.7 uV    43.0 fF    96.9 fF
ss_passives_bcs    0.872 ns    286.4 uV    41.8 fF    84.9 fF
ff_passives_wcs    0.381 ns    276.6 uV    42.9 fF    105.2 fF
=================  ==========  ==========  =========  ==========

Settling bench, every row met:

=================  ================  =================  ===============  ================
Crossing           reference error   late reference     DAC error ratio  decision budget
=================  ================  =================  ===============  ================
slow_cold          0.033 LSB         0.0001 LSB         0.0010           0.785
ss_cold_high       0.030 LSB         0.0001 LSB         0.0003           0.784
ff_hot_low         0.100 LSB         0.0002 LSB         0.0024           0.784
ss_passives_bcs    0.088 LSB         0.0000 LSB         0.0013           0.784
ff_passives_wcs    0.050 LSB         0.0001 LSB         0.0012           0.784
=================  ================  =================  ===============  ================

Sampling core, extracted (the largest terminal-pair voltage of the bootstrapped switches with a
1.1 V input peak, on the wells view, and the sampling edges at code 32 from the skew bench without
mismatch):

=================  ============  ==================  ==============
Crossing           soa vmax      edge A after clock  skew A minus B
=================  ============  ==================  ==============
slow_cold          1.337 V       1.596 ns            -3.8 ps
ss_cold_high       1.589 V       1.117 ns            -2.1 ps
ff_hot_low         1.254 V       1.128 ns            -1.3 ps
ss_passives_bcs    1.299 V       1.590 ns            -3.0 ps
ff_passives_wcs    1.544 V       0.884 ns            -1.8 ps
=================  ============  ==================  ==============

The soa limit is 1.6 V, and ss at 0 C with 1.32 V comes closest, 11 mV under it. It was 1.572 V there
on the plain extracted core of commit 8c16ded, before the feeds, the feedthrough copies and the
wells view.
