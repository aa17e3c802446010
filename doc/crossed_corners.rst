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

- The comparator at ff_hot_low decided 1 mV wrongly at 0.2 to 0.4 V of common mode, where every
  locked corner passed. The first decision's set signal outlived the falling clock edge, and the
  pointer's move to bit 1 let it set that bit before the decision was taken. The latch is now
  equalised as the clock falls (``doc/failures/comparator_crossed_ff_hot_low.rst``), and the
  comparator bench now fails a case whose cleared side rises above a fifth of the supply, which the
  locked corners run in CI. The crossing itself is run only by ``make crossed``.
- With the input pairs widened for noise, the comparator's noise estimate is 316 uV at ff_hot_low,
  16 uV over its 300 uV share, where every locked corner meets it. It is listed in
  ``doc/failures/comparator_noise.rst``; the crossing is not a locked corner and is not in CI.
- Nothing else failed. The settling runs below predate the comparator and core changes, which they
  do not include.

Results
-------

Comparator (resolve of 1 mV, the worst of its 16 cases, and the noise estimate), schematic, with
the input pairs widened for noise (``doc/failures/comparator_noise.rst``):

=================  ==========  ==========
Crossing           resolve     noise
=================  ==========  ==========
slow_cold          0.917 ns    242 uV
ss_cold_high       0.563 ns    274 uV
ff_hot_low         0.646 ns    316 uV
ss_passives_bcs    0.958 ns    295 uV
ff_passives_wcs    0.408 ns    287 uV
=================  ==========  ==========

The noise estimate is 16 uV over its 300 uV share at ff_hot_low, and under it at the other
crossings and at every locked corner. Before the widening it was 340 to 440 uV everywhere.

Settling bench (channel, schematic), every row met:

=================  ================  ===============  ==================
Crossing           reference error   DAC error ratio  decision budget
=================  ================  ===============  ==================
slow_cold          0.032 LSB         0.0019           0.684
ss_cold_high       0.030 LSB         0.0014           0.684
ff_hot_low         0.101 LSB         0.0001           0.684
ss_passives_bcs    0.091 LSB         0.0002           0.684
ff_passives_wcs    0.050 LSB         0.0001           0.684
=================  ================  ===============  ==================

Sampling core, extracted (the largest terminal-pair voltage of the bootstrapped switches with a
1.1 V input peak, and the sampling edges at code 32 from the skew bench without mismatch), rerun
on the core with the retimer's 4 um input gate and each device's fingers merged:

=================  ============  ==================  ==============
Crossing           soa vmax      edge A after clock  skew A minus B
=================  ============  ==================  ==============
slow_cold          1.343 V       1.567 ns            -3.0 ps
ss_cold_high       1.572 V       1.095 ns            -1.8 ps
ff_hot_low         1.237 V       1.107 ns            -1.1 ps
ss_passives_bcs    1.289 V       1.562 ns            -2.4 ps
ff_passives_wcs    1.523 V       0.866 ns            -1.5 ps
=================  ============  ==================  ==============

The soa limit is 1.6 V, and ss at 0 C with 1.32 V comes closest, 28 mV under it. The runs were made
bench by bench as ``make crossed`` does (``signoff sim corners/adc.toml BENCH --corner C --samples
0``). The sampling-core runs used commit 8c16ded. The comparator runs used the comparator as it
stands since, and the settling runs an earlier commit, because neither bench holds a block that
changed after them.
