Skew between channels over its budget
=====================================

What failed
   Twenty mismatch samples at typ (seeds 1 to 20, code 32 on both channels, the trim bench's stimulus, schematic) gave a skew with a standard deviation of 5.4 ps, so 3 sigma is 16.3 ps against a budget of 15 ps. The mean of -2.3 ps comes from the bench's shortened frame. B's edge follows A's by one cycle, when A's discharge has left the shared bias 0.9 mV low, and B alone times to within 0.1 ps of A (typ, no mismatch).

Cause
   Timing each stage in the same samples gives 2.9 ps rms from the retimers, 3.9 ps rms from the delay trims (mostly the trip stage and its buffer) and 1.1 ps rms from the switch drivers. The kit draws the length of every device with an absolute sigma of 2 nm, so each 0.13 um gate has 1.5% of drive mismatch whatever its width. Widening the retimer and buffer devices took the retimer part from 3.8 to 2.9 ps rms, and a load current twice as large in the trip stage changed nothing.

Fix
   None yet. The trim still covers the case: at fast its range is 70 ps either side of mid scale, which leaves 20 ps beyond the 50 ps of injected skew. Longer gates in the retimer and the trim's buffer are the next step.
