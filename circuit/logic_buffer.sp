* buffer between a logic bridge and an analog pin
* The bridge drives the inverse of the logic's output, as a flip-flop's QN would, so one inverter
* restores it and no second stage adds devices to the whole-macro run.
.subckt logic_buffer in out vdd vss
xmp out in vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ drives up to about 30 fF in 50 ps
xmn out in vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends logic_buffer
