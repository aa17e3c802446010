Trim bench too slow on the extracted core
=========================================

What failed
   Once the sampling core was simulated as extracted, the trim bench took 1379 s of CPU at fast and 1417 s at slow_cold for its 64 codes, against a budget of 5 minutes a corner.

Cause
   A code is one transient of about 1500 time points (1529 for 13.1 ns at slow_cold),, and 92% of its time goes into loading the matrix, that is evaluating the devices (21.7 s of 23.6 s for one code). The time step is set by the truncation error nearly as often as by the 10 ps bound. With a 40 ps bound the number of points fell by only 20% (1090 to 867) while the delays moved by up to 1.6 ps (slow_cold, extracted, one-cycle stimulus below).

   The stimulus cannot be made shorter without moving the delays. With one track cycle a channel in place of two, the trim node of channel A reached only 0.69 V at code 63 by the sampling edge, and the delays fell by 32 to 42 ps at code 0 and by 179 to 199 ps at code 62 (slow_cold, extracted). Even after two cycles the node is 20 mV below vddc and still rising with a time constant of about 0.75 ns, so the bench's delays depend on the length of its track phase.

Fix
   Two changes leave every time point of every code as it was:

   - The code bits are set with ``alter`` on the bit sources, so the netlist is no longer parsed again for each code.
   - Each transient stops once channel B's gate has crossed its level, so the window only bounds the slowest edge (about 11.05 ns at slow_cold, 9.7 ns at fast, of 13.1 ns).

   At codes 0, 1, 31, 32, 33, 62 and 63 of both channels the delays are identical to the last femtosecond to those of the earlier deck, at fast and at slow_cold (hand runs on the extracted netlist). Together the two changes take a fifth to a quarter off the time of a code. The whole sweep took 1137 s at fast and 1095 s at slow_cold (one thread, on a loaded machine), where the earlier deck took 1379 s and 1417 s, with the same figures.

Open points
   - The 5 minute budget is not met. Each remaining route changes the numbers. A single transient with the code stepped between edges still needs two track cycles a channel and several cycles for the shared bias to recover, so it saves little, and a coarser time step or tolerance moves the delays by more than 0.1 ps.
   - In the macro's frame a channel tracks for four cycles, so its trim node starts each discharge at vddc. The bench tracks for two cycles and starts 20 mV lower at code 63 (slow_cold). The shortfall grows with the bank's capacitance, so the bench likely reads the high codes' delays short and its range a little small. This has not been simulated.
