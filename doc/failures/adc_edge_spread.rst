Sampling edge spread above 0.3 ps
=================================

What failed
   The adc bench times each sample's switch turn-off (the p-side gate falling to 0.45 V above the
   input) from the clk_in edge that launched it. Over each channel's 8 samples the spread is about
   1.2 ps at typ, against the 0.3 ps of the edge_spread row (typ, reltol 1e-4, schematic, with local
   copies of the comparator extended to eleven latches and of the sampling core with every block on
   vddc).

Cause
   Two things, neither of them supply ripple:

   - The trim bias settles from power-up with a time constant of about 10 ns. At typ channel B's
     second sample comes 4 ps late and its third 0.1 ps late. At slow_cold A's second sample is 3 ps
     late and B's third 0.5 ps. The bench now drops seven codes, so that both channels have settled.
   - Once settled, the phase that drives the switches (phia, phib) spread by 0.11 ps in a run at
     trtol 1, but the gate's own turn-off moves with the input. High codes turn off about 1.5 ps
     earlier than low codes, in both channels, at every level we timed the gate (0.45 V over the
     input, 0.6 V, and 0.2 or 0.5 V below its own high level). The mean vddc over the cycle before
     each edge moved by less than 0.05 mV between samples, which is under 0.05 ps at 0.85 ps/mV.
   - The time step limits what the bench resolves. With ``xtrtol=7`` the settled phase spread read
     0.6 to 0.7 ps (typ, reltol 1e-4, the logic's current drawn while the clock is high), and the
     per-sample delays of runs at reltol 1e-4 and 3e-4 differ by up to 0.5 ps. The 0.11 ps came
     from a run at trtol 1 with the logic's current drawn as a sine, which took about 1.5 times as
     long.

Fix
   The bench prints the phase spread beside the gate spread, so that the clock path and the switch
   can be told apart. The switch's input-dependent turn-off belongs to the sampling core and is
   open, and the row can only be judged with a tighter time step than the bench's runtime allows. At 11 MHz it is about 36 uV of error and at 24 MHz about -80 dBc, well inside the THD row,
   but the edge_spread row cannot pass while the gate moves with the input.

Second attempt
   After the comparator, bit latch and core changes, the clean-clone run gave 1.47 ps at typ,
   4.59 ps at slow, 5.30 ps at slow_cold and 2.63 ps at fast. Most of the larger figures are one
   sample each: the clock path's phase lands 4.4 ps late in one sample of channel A at slow_cold and
   4.0 ps early in one of channel B at slow, while the other samples stay within about 1 ps. The
   same deck at slow_cold, rerun by hand with xtrtol 1 and reltol 1e-4 (55 CPU-minutes, core before
   the skew changes), gave an edge spread of 1.14 ps, with the phase at the switch driver spreading
   by 0.87 ps in channel A and 1.16 ps in channel B and the gate following the phase within 0.2 ps.
   So the bench's step adds outliers, and the clock path itself still moves by about half a
   picosecond from sample to sample at slow_cold, which is over the row without the switch's own
   share. Its source is not found yet.

