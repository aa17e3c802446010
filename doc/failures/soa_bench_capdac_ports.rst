Soa bench stopped by the capacitor DAC's ports
==============================================

What failed
   The soa bench gave no value at any corner: "Too few parameters for subcircuit type capdac" (signoff sim signoff/adc.toml soa --corner fast).

Cause
   The capacitor DAC grew to ten bottom plates (b1 to b10), and the bench still tied nine of them to vref.

Fix
   The bench ties all ten plates to vref, as a held sample does before the first decision.
