Leaner bit latch left the adc bench's time unchanged
====================================================

What failed
   The adc bench must come to 15 CPU-minutes a run in CI. The bit latches were taken as the largest
   lever, since they hold most of the comparators' MOS. A latch of 13 MOS in place of 14 gave no
   saving that a whole run can show.

   ``/usr/bin/time signoff sim signoff/adc.toml adc --corner typ -j 1`` on this machine, with one
   other one-thread simulation running most of the time, schematic except the extracted core:

   ======================================  =========  ===========  ==================
   commit                                  user time  matrix load  code error, gain
   ======================================  =========  ===========  ==================
   56b4e7d, 14-MOS latch                   823.5 s    696.6 s      0.2579 LSB, 1.0499
   cfcab1a, 13-MOS latch                   825.3 s    696.8 s      0.2579 LSB, 1.0499
   b55b486, 13-MOS latch and the new core  958.2 s    810.5 s      0.2441 LSB, 1.0460
   ======================================  =========  ===========  ==================

   All three took 48 230 to 48 260 time points and 165 400 to 165 900 iterations. The machine is
   shared, so the CPU time of one run moves by 15% or more with the load beside it. The 28.5 to
   30 minutes of the README's table are from CI with up to eight simulations at once.

Cause
   Each latch device costs little. The first 80 ns of the same deck, run in pairs at the same time
   so that both see the same load (ngspice alone, user seconds):

   =======================================================  ========  =========
   pair                                                     as built  variant
   =======================================================  ========  =========
   every latch replaced by two resistors, so no bit is set  98.6 s    60.7 s
   the four keepers of every latch removed, 9 MOS a latch   132.0 s   122.8 s
   the comparator core of 81540bd in place of 56b4e7d's     133.4 s   133.0 s
   =======================================================  ========  =========

   88 fewer MOS saved 7%, so the 22 MOS of the 13-MOS latch are worth about 2%, under the spread of
   whole runs. A macro whose bits never set ran in 0.62 of the time, so most of the latches' share
   is what the decisions set in motion (the DAC drivers, the capdacs and the top plates) and not
   their device count. The new core costs nothing.

Fix
   The 13-MOS latch is kept, since it has the same function with one device fewer: both sides share
   the selecting NMOS, because setp and setn never rise together. Every latch node is still held
   both ways, and hold_errors stays 0 at every corner. Halving the adc bench's time needs another
   lever, and it is left open.
