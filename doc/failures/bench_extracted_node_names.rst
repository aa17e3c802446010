Command benches lost the switch gate on the extracted core
==========================================================

What failed
   Once the sampling core had its layout key, the adc bench at every corner and the thd bench at
   slow and slow_cold ran to the end and then stopped with "no such vector xdut.xcore.xswap.g"
   (clean-clone run of both configurations), so neither printed a figure.

Cause
   signoff extracts the drawn core flat and names an inner net instance_net (xswap_g). It renames
   such probes in plain decks, but a command bench writes its own deck, which signoff does not read.

Fix
   ``benches/core_nets.py`` finds the net under either name in the netlist that signoff hands the
   bench, and fails when neither is there. Both benches take the gate's name from it.
