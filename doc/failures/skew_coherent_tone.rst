Skew estimate on a tone at exactly 24 MHz
=========================================

What failed
   Synthetic records of an ideal 10-bit quantizer at exactly 24 MHz (16384 samples, seed 3 of ``tests/synthetic.py``) read +1 ps of skew as 0.0 ps, +10 ps as 11.14 ps and +50 ps as 47.72 ps. At exactly 11 MHz with 65536 samples, +10 ps read between 4.5 and 18.9 ps over seeds 0 to 19, and the segment check passed them all.

Cause
   24 MHz is 12/25 of fs, so each channel visits only 25 phases of the tone. The quantization error repeats with them and is a fixed pattern, not noise, so no record length averages it away and both segments see the same bias.

Fix
   The tests move each tone to the nearest prime number of cycles in the record (24.008 MHz for 16384 samples), as is usual for a sine-wave test. The same record then reads +1 ps as 0.90 ps and +10 ps as 9.92 ps. A record from the model or from transistors must likewise use a prime number of cycles or carry noise of its own.
