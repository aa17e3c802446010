Differentiator taps fitted on the absolute error
================================================

What failed
   A 25-tap least-squares differentiator fitted on G(w) - w over 0 to 0.9 of fs/2 gave 0.956 of the ideal at 1 MHz, and 0.767 at 1 MHz when fitted up to 0.95 of fs/2. R'(Ts) of a low tone would then carry a few percent of error before the R1 correction is applied.

Cause
   The absolute criterion weights the band edge, where the error is largest, and buys it with ripple at low frequency.

Fix
   The taps minimise the relative error G(w)/w - 1 over 0 to 0.9 of fs/2. The response is within 1% of the ideal up to 0.8 of fs/2 and about half the ideal at 24 MHz, which the R1 correction removes. ``tests/test_skew.py`` checks both.
