Comparator offset moved with the common mode
============================================

What failed
   The first comparator's offset at 0.2 V differed from that at 0.6 V by 10.8 mV (median) and
   30 mV (worst) over 20 mismatch samples at typ (schematic). Decision 1 ran on the NMOS pair and
   the later decisions on the PMOS pair through a weak fold, and the latch alone added 6.5 to
   10.6 mV, so each path carried its own large offset.

Cause
   Neither preamp gave the latch much gain. In the first cut the latch started regenerating at
   the clock edge while the preamp nodes had hardly moved, and every latch device had a 0.13 um
   gate, where the kit's 2 nm length sigma alone is 1.5% of drive. The same topology with a
   stronger fold and no cross-coupled pair on dq (stand-alone deck, typ, 6 seeds, schematic)
   emptied dq and di before the latch took over and still gave 8 mV sigma at 0.2 V.

Fix
   The PMOS pair now drives the latch directly through the hold-up devices xlh1/xlh2, and the NMOS
   pair is folded onto the same nodes, so decisions 3 to 11 see one input pair and one latch. A
   narrow PMOS tail lowers the pair's Vov near 0.2 V, which raises the gain ahead of the latch,
   and the latch NMOS pair has 0.3 um gates. The offset change against decision 11 is checked per
   sample by the comparator bench (rows comparator_offset_change and comparator_late_offset).
