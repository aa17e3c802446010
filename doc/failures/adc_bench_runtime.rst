Whole-macro bench too slow for CI
=================================

What failed
  The first adc bench took about 3 minutes of CPU for every 30 ns of simulated time at typical,
  so the 420 ns conversion run would have needed about 45 minutes a corner.

Cause
  ngspice cuts trtol from 7 to 1 when a circuit holds XSPICE devices, here the logic's bridges and
  d_cosim, so the analog part took about twice as many time points as its truncation error needs.
  The operating point with every supply at 0 V also took about 3000 iterations, because the
  latches have no defined state there.

Fix
  ``set xtrtol=7`` keeps the normal truncation tolerance (the logic's events are breakpoints of
  their own), and ``uic`` starts every node at 0 V with the supplies ramping, which is the
  power-up the bench asks for. A 30 ns run fell from 185 s to 103 s.

Open point
  Runs at typical with ``xtrtol=7`` gave 0.70 and 0.38 LSB rms, the first with one code 2.2 LSB
  off the fit, while one earlier run at trtol 1 (with an earlier sampling core) had no code beyond
  0.7 LSB. A run at trtol 1 on the present circuit did not finish within 60 minutes, so the
  simulator's share in that outlier is not known.
