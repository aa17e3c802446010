* DELAY TRIM
* The edge that x rises on is delayed by about R*C/N per unit. The node n falls
* from vdd at a constant current N*I, and the trip stage flips once its six NMOS,
* copies of the bias diode, carry less than the load current. The load's switch
* xce runs saturated in hold and sets that current, so it is long: at 0.13 um it
* gave most of the skew between the channels. The load is that large because o1
* carries about 40 fF of drawn wire, and at 6 I the stage alone took 0.4 ns at
* slow_cold.
.subckt delay_trim x xn phi t0 t1 t2 t3 t4 t5 vbn vbp vdd vss
xpre n x vdd vdd sg13_lv_pmos w=2u l=0.13u              $ precharge within a track phase
xsw n x m vss sg13_lv_nmos w=12u l=0.13u                $ small drop at the starving current
xst m vbn vss vss sg13_lv_nmos w=40u l=1u ng=20         $ N = 20 copies of the diode, R/N = 0.93 kohm per unit

* trip stage
xcn o1 n vss vss sg13_lv_nmos w=12u l=1u ng=6           $ six copies of the bias diode
xcl l vbp vdd vdd sg13_lv_pmos w=48u l=1u ng=24         $ 24 copies of the PMOS reference
xce o1 xn l vdd sg13_lv_pmos w=12u l=0.4u               $ load only in hold, on before n starts to fall

* output buffer
xn2 o2 o1 vss vss sg13_lv_nmos w=12u l=0.2u             $ low threshold, catches the slow rise of o1 early
xp2 o2 o1 vdd vdd sg13_lv_pmos w=2.4u l=0.2u            $ weak, for the low threshold
xn3 o3 o2 vss vss sg13_lv_nmos w=8u l=0.13u             $ fan-out of two
xp3 o3 o2 vdd vdd sg13_lv_pmos w=16u l=0.13u            $ twice the NMOS
xn4 phi o3 vss vss sg13_lv_nmos w=16u l=0.13u           $ two switch drivers and 65 fF of drawn wire
xp4 phi o3 vdd vdd sg13_lv_pmos w=32u l=0.13u           $ twice the NMOS

* Each unit is the smallest cap_cmim that meets the MIM area rule (1.15 um, 2.2 fF)
* and an instance of its own, so that each draws its own mismatch. Every unit has
* its own switch to vss right under it, on the upper plate, so that the node the
* switch opens carries almost nothing but the unit. The lower plates are the trim
* node, whose capacitance to the substrate only adds to the delay at code 0.
* As drawn, each upper plate also couples about 2.3 fF to the trim node and its grid,
* which only the extracted netlist carries: a drawn unit is 3.6 fF, and the
* schematic's steps are about 0.6 of the drawn ones.

* bank 0, 1 unit
xb0n0 b0u0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u       $ 0.3 um a unit, Ron*C of a few ps
xb0c0 b0u0 n cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 1, 2 units
xb1n0 b1u0 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1c0 b1u0 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb1n1 b1u1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb1c1 b1u1 n cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 2, 4 units
xb2n0 b2u0 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2c0 b2u0 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb2n1 b2u1 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2c1 b2u1 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb2n2 b2u2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2c2 b2u2 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb2n3 b2u3 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb2c3 b2u3 n cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 3, 8 units
xb3n0 b3u0 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c0 b3u0 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n1 b3u1 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c1 b3u1 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n2 b3u2 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c2 b3u2 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n3 b3u3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c3 b3u3 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n4 b3u4 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c4 b3u4 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n5 b3u5 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c5 b3u5 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n6 b3u6 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c6 b3u6 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb3n7 b3u7 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb3c7 b3u7 n cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 4, 16 units
xb4n0 b4u0 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c0 b4u0 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n1 b4u1 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c1 b4u1 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n2 b4u2 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c2 b4u2 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n3 b4u3 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c3 b4u3 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n4 b4u4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c4 b4u4 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n5 b4u5 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c5 b4u5 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n6 b4u6 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c6 b4u6 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n7 b4u7 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c7 b4u7 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n8 b4u8 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c8 b4u8 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n9 b4u9 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c9 b4u9 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n10 b4u10 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c10 b4u10 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n11 b4u11 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c11 b4u11 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n12 b4u12 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c12 b4u12 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n13 b4u13 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c13 b4u13 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n14 b4u14 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c14 b4u14 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb4n15 b4u15 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb4c15 b4u15 n cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 5, 32 units
xb5n0 b5u0 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c0 b5u0 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n1 b5u1 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c1 b5u1 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n2 b5u2 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c2 b5u2 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n3 b5u3 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c3 b5u3 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n4 b5u4 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c4 b5u4 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n5 b5u5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c5 b5u5 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n6 b5u6 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c6 b5u6 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n7 b5u7 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c7 b5u7 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n8 b5u8 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c8 b5u8 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n9 b5u9 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c9 b5u9 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n10 b5u10 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c10 b5u10 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n11 b5u11 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c11 b5u11 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n12 b5u12 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c12 b5u12 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n13 b5u13 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c13 b5u13 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n14 b5u14 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c14 b5u14 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n15 b5u15 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c15 b5u15 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n16 b5u16 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c16 b5u16 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n17 b5u17 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c17 b5u17 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n18 b5u18 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c18 b5u18 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n19 b5u19 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c19 b5u19 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n20 b5u20 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c20 b5u20 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n21 b5u21 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c21 b5u21 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n22 b5u22 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c22 b5u22 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n23 b5u23 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c23 b5u23 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n24 b5u24 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c24 b5u24 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n25 b5u25 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c25 b5u25 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n26 b5u26 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c26 b5u26 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n27 b5u27 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c27 b5u27 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n28 b5u28 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c28 b5u28 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n29 b5u29 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c29 b5u29 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n30 b5u30 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c30 b5u30 n cap_cmim w=1.15u l=1.15u mm_ok=1
xb5n31 b5u31 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xb5c31 b5u31 n cap_cmim w=1.15u l=1.15u mm_ok=1
.ends delay_trim
