* buffer between a logic bridge and an analog pin
.subckt logic_buffer in out vdd vss
xmp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small first stage, the bridge drives it
xmn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u
xmp2 out mid vdd vdd sg13_lv_pmos w=2.4u l=0.13u $ fanout 4, drives up to about 30 fF in 50 ps
xmn2 out mid vss vss sg13_lv_nmos w=1.2u l=0.13u
.ends logic_buffer
