Segment spread refuses good records
===================================

What failed
   With the record split into four segments, the 1 ps spread limit refused 3 of 100 good records (24.008 MHz, 16384 samples, +/-10 ps, 0.25 LSB of input noise, seeds 0 to 99 of ``tests/synthetic.py``). Inside the trim loop each refusal ends the procedure.

Cause
   Each quarter of the record has twice the standard error of the whole, and the range of four such estimates is about four times that error.

Fix
   The record is split into two halves, which refused none of the same 100 records. The length rule keeps the standard error from the quantization floor under 0.2 ps, so the difference of the halves stays well inside 1 ps.
