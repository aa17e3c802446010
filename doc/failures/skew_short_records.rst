Short records accepted with 10% errors
======================================

What failed
   Before the length rule had a noise term, 12.6 MHz with 4096 samples read +10 ps as 9.06 ps, and exactly 24 MHz with 1024 samples read +10 ps as 7.9 to 12.4 ps over seeds 0 to 4 of ``tests/synthetic.py``. The segment spread stayed under 1 ps, so all were accepted.

Cause
   The rule covered only the term at twice the tone frequency. Quantization noise leaves a standard error of 2*sigma*sqrt(3/N)/(A*w) in the skew, which is 0.45 ps at 24 MHz and 1024 samples and grows as the tone frequency falls.

Fix
   The length rule also requires the standard error from the quantization floor to be under 0.2 ps. Both records are now refused as too short (24 MHz needs about 5300 samples at -1 dBFS, 12.6 MHz about 19000).
