Sampling edge late on the extracted core
========================================

What failed
   At slow_cold the switch gate fell 2.08 ns (code 0) to 2.31 ns (code 63) after its clock edge on the extracted core, against 1.24 to 1.48 ns on the schematic. Decision 1 is taken 2.5 ns after the sampling clock edge, so the held plates had only 0.2 to 0.4 ns to settle.

Cause
   We timed every node of channel A at slow_cold, code 63, with a copy of the edges deck on the extracted netlist and on the schematic (crossings of 0.54 V after the clock edge). The delay had grown in every stage, because the drawn tracks add 25 to 60 fF to nets whose schematic load is a few gates.

   ====================================== ========= =========
   Stage                                   Schematic Extracted
   ====================================== ========= =========
   clkr to x (retimer)                     278 ps    693 ps
   x to the trim node at 0.54 V            265 ps    483 ps
   trim node to o1 (trip stage)            200 ps    405 ps
   o1 to phi (three inverters)             205 ps    469 ps
   phi to the switch gate                  98 ps     160 ps
   ====================================== ========= =========

   Two stages were slow for reasons beyond plain wire load. When the retimer's slave opens, s shares its charge with b, whose 2 um driver also carried 48 fF of tracks, so s and then q crept. The trip stage charged o1 (about 40 fF as drawn) from 6 I, about 190 uA at slow_cold, and only after the trim node had fallen well below the trip point.

Fix
   - Retimer: the clock inverters, the master's output (b), the slave's pass gates and q's driver are twice as wide, so the clock buffer's clkr stage went from 6 um to 10 um of NMOS.
   - Trip stage: the load is 24 copies of the PMOS reference instead of 6, so o1 rises four times as fast. The six diodes now trip where each carries 4 I, slightly above the bias diode's voltage, which takes about 10% off the trim range.
   - The trim's output inverters are twice as wide (phi's driver 16 um), and so is the switch's hold driver.

   The gate now falls 1.490 ns (code 0) to 1.700 ns (code 63) after its clock edge at slow_cold, and the range is 102.4 ps at slow_cold and 68.0 ps at fast (edges bench in signoff run signoff/core.toml, extracted). Widening the o2 inverter or the retimer's output stages by another half moved the edge by under 10 ps each in the scratch deck, so they were left as they are.
