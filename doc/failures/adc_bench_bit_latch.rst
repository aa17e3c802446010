Leaner bit latch left the adc bench's time unchanged
====================================================

What failed
   The adc bench must come to 15 CPU-minutes a run in CI. The bit latches were taken as the largest
   lever, since they hold most of the comparators' MOS. A latch of 13 MOS in place of 14 gave no
   measurable saving.

   ``/usr/bin/time signoff sim signoff/adc.toml adc --corner typ -j 1`` on this machine, with one
   other one-thread simulation running most of the time, schematic except the extracted core:

   ========================  =========  ===============  =========================
   commit                    user time  matrix load      code error, gain
   ========================  =========  ===============  =========================
   56b4e7d, 14-MOS latch     823.5 s    696.6 s          0.2579 LSB, 1.0499
   cfcab1a, 13-MOS latch     825.3 s    696.8 s          0.2579 LSB, 1.0499
   ========================  =========  ===============  =========================

   Both runs took 48 230 time points. The 28.5 to 30 minutes of the README's table are from CI with
   up to eight simulations at once, where the same run takes about twice as long.

Cause
   The latches' device count is not what costs the time. The first 80 ns of the same deck, run alone
   in ngspice (user seconds, one other simulation running):

   - as built, 13 MOS a latch: 98.6 s;
   - the four keepers of every latch removed, 9 MOS a latch: 101.2 s;
   - every latch replaced by two resistors, so no bit is ever set and no DAC driver switches: 60.7 s.

   88 fewer MOS made no difference, while a macro whose bits never set ran in 0.62 of the time.
   The cost follows what the decisions set in motion, the DAC drivers, the capdacs and the top
   plates, more than the number of idle devices. That share was not split further.

Fix
   The 13-MOS latch is kept, since it has the same function with one device fewer: both sides share
   the selecting NMOS, because setp and setn never rise together. Every latch node is still held
   both ways, and hold_errors stays 0 at every corner. The adc bench's time is left open.
