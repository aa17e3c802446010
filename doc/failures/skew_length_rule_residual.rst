Length rule that let the twice-frequency term through
=====================================================

What failed
   The first length rule asked only that the Hann-weighted residual r of the twice-frequency term stay under 1e-3 of R'(Ts). Noise-free records at the lengths it allowed read zero skew as up to 1.6 ps for the whole record and 12.5 ps for a half (12.3 MHz, 1720 samples, phases 0 to pi).

Cause
   The term moves D by A^2*sin(omega*Ts)*r, which is r/omega in skew. At 12.3 MHz an r of 1e-4 is already 1.3 ps, so a bound relative to R'(Ts) alone says nothing about the skew. The noise term of the rule happened to hide it at -1 dBFS.

Fix
   The rule also requires r <= omega*0.05 ps. Noise-free records at the lengths it now allows read within 0.06 ps of the injected skew from 1 to 24.8 MHz, whole and in halves.
