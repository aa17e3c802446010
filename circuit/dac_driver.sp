* bottom-plate driver: vref when in is low, vss when in is high
.subckt dac_driver in out vref vss wn=0.3u wp=0.3u
xmp out in vref vref sg13_lv_pmos w={wp} l=0.13u $ holder, 0.06 um a unit: 0.3 ns per unit at slow_cold and 0.8 V Vsg
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u $ monotonic step, 0.027 um a unit: 40 ps on the MSB at slow_cold
.ends dac_driver
