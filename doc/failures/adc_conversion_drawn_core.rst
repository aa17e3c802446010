Conversion errors on the drawn core
===================================

What failed
   With the new comparator and the drawn core together, the adc bench gives 11.7 LSB rms at typ,
   8.5 at slow, 1.01 at slow_cold and 12.1 at fast, with residuals up to 21 LSB in both channels
   (``signoff sim signoff/adc.toml adc`` at each corner). The same bench gave 0.32 to 0.55 LSB with
   the schematic core and the first comparator extended to eleven latches.

Cause
   The new comparator inside the converter. At typ the new comparator with the schematic core gives
   13.3 LSB, and the first comparator extended to eleven latches with the drawn core gives 0.92 LSB
   (``signoff sim`` runs of the adc bench, one with --schematic, one on a copy with the first
   comparator). Its own bench, one decision pair on floating DAC-sized capacitors, does not show it.
   Separately, the thd bench sees the held differential of the drawn core move by up to 10.6 LSB
   between the sampling edge and the end of a conversion, against 0.001 LSB on the schematic core,
   and the gain of 1.02 to 1.07 shows 2 to 7 percent of top-plate parasitic against the plan's 3.

Fix
   None yet. The two conversion rows stand in ``signoff/pending``.
