Trim from -65 ps with a 2.0 ps step
===================================

What failed
   The closed-loop case with a 2.0 ps step and channel B 65 ps early at code 32 does not end within 3 ps. The procedure reaches code 63 at -3.0 ps, still asks for one more code, and reports the rail.

Cause
   Code 32 has 31 codes above it, so a 2.0 ps step corrects at most 62 ps in that direction (64 ps in the other). The case asks for more range than the plant has.

Fix
   None in the procedure, which reports the rail as it should. The case stays in ``tests/cases/trim_cases.toml`` as a known miss, and a second case checks that the rail is reported. The delay trim's own budget (31 steps of at least 70 ps at fast) keeps the real step above 2.26 ps.
