* bottom-plate driver: vref when in is low, vss when in is high
.subckt dac_driver in out vref vss mult=1
xmp out in vref vref sg13_lv_pmos w=0.6u l=0.13u m={mult} $ restores vref in the 7.5 ns of tracking; only 0.8 V of drive
xmn out in vss vss sg13_lv_nmos w=0.4u l=0.13u m={mult} $ the monotonic step; MSB (mult 16) about 150 ohm against 136 fF
.ends dac_driver
