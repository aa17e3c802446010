Second decision of a bench run came out on the wrong side
=========================================================

What failed
   The first comparator bench decided +1 mV on one edge, cleared bit 1 and then decided -1 mV two
   edges later in the same run. At 0.6 V the second decision set dp1 in place of dn1 (slow_cold,
   schematic).

Cause
   After the clear, the MSB driver takes more than 2 ns to pull its bottom plate back to vref. The
   ramp drives current through the capacitor DAC into the 60 ohm source, so inp still stood about
   1 mV high at the later edge.

Fix
   Every run makes one decision from power-up, with the inputs held from the start. The bench reruns
   the circuit for each sign and common mode with alterparam and reset.
