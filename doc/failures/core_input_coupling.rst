Input coupled to the held top plate
===================================

What failed
   On the drawn core, the thd bench saw the held differential move by up to 10.6 LSB between the
   sampling edge and the end of a conversion, against 0.001 LSB on the schematic core. The extracted
   netlist held 14.5 fF from vinp to each p-side top plate and 19.3 fF from vinn to each n-side top
   plate.

Cause
   Each switch's top plate and input tracks were the 26th and 27th tracks of the low channel (38th
   and 39th on the n side). Their M1 stubs ran down 20 to 28 um side by side from the switch's
   alternating drain and source fingers, 0.25 um apart. In hold, the input kept moving and pulled
   the top plate through that coupling, by about 1.5 percent of its swing.

Fix
   The top plates share the first track of the low channel (their spans do not overlap), and the
   inputs take the next two, so the stubs run side by side for under 2 um. The extracted coupling
   fell to 4.45 fF (p) and 4.18 fF (n), most of it inside the switch's own fingers. The thd bench
   at slow (32 samples, extracted) then saw the held differential move by at most 2.73 LSB, and its
   THD went from -76.5 to -78.2 dBc. The adc bench on the drawn core gave 0.25 LSB at typ.
