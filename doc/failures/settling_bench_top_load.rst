Settling bench with the real top-plate load
===========================================

What failed
   The settling and capdac_weights benches booked an estimated 25 fF on each top plate. Once the
   settling bench carried the comparator and the extracted switch instead, its steps-alone DAC
   showed a DAC error of 13.4 of redundancy at decisions 2 to 7 and 14.2 LSB at decisions 8 to 11
   (``signoff sim signoff/adc.toml settling --corner slow_cold``, first form of the change).

Cause
   The ``.ic`` on the top and bottom plates does not hold under ``uic``. Each cap_cmim puts its
   capacitor behind a 55 mohm resistor, and the capacitor's inner node starts at 0 V, so every
   unit starts empty. The steps-alone DAC, which had no switch, thus started near 0.02 V, and its
   ten steps, all on the p side, took that plate 0.77 V further down. With the switch on it, the
   plate went below ground, where the off switch conducts and leaks the held charge. The earlier
   figures of that DAC were read on a plate that no conversion reaches.

Fix
   - The steps-alone DAC tracks vcm through the switch for its first 2 ns, as the channels'
     DACs do before their first sampling edge.
   - Each step falls on the plate that has fallen less so far, as monotonic switching of a zero
     input does, so both plates end near 0.22 V.
   - The DAC error is read on the plates' difference, and a step that moves the wrong plate fails
     the bench.

   Each DAC of the bench now carries its channel's switch and every extracted capacitor on its top
   plate, written from the extracted core by ``benches/top_plate.py``, and a comparator core with
   clk low. The same load sits on the capdac_weights bench's top plate, which puts the rest of the
   top plate at 0.070 of the 512 units at typ. The comparator's inputs are 0.041 of it, the switch
   and its extracted wiring 0.019 and the capdac's own 12 fF wire estimate 0.011 (hand runs of the
   bench's deck with parts taken out, sample 13). The unit step at the top plate fell from 1.512 to
   1.460 mV at slow_cold.

   The settling bench now takes 60 to 66 s of CPU a corner, where it took 28 s with the estimate,
   because the five comparator cores and ten switches add 175 MOS to the 208 of its drivers and
   switches.
