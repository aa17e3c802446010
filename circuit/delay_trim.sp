* DELAY TRIM
* The edge that x rises on is delayed by R*C/N per unit. The node n falls from vdd
* at a constant current N*I and the trip stage flips where its NMOS, a copy of
* the bias diode, carries the copied current, so the swing is I*R.
.subckt delay_trim x xn phi t0 t1 t2 t3 t4 t5 vbn vbp vdd vss
xpre n x vdd vdd sg13_lv_pmos w=2u l=0.13u              $ precharge within a track phase
xsw n x m vss sg13_lv_nmos w=12u l=0.13u                $ small drop at the starving current
xst m vbn vss vss sg13_lv_nmos w=40u l=1u ng=20         $ N = 20 copies of the diode, R/N = 1.7 kohm per unit
xwn n vss cparasitic c=12f                              $ trim node across the 63 units and its dummies

* trip stage
xcn o1 n vss vss sg13_lv_nmos w=12u l=1u ng=6           $ six diodes, trips at Vgs,n with six times I
xcl l vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6          $ six copies of the PMOS reference, 6 I
xce o1 xn l vdd sg13_lv_pmos w=3u l=0.13u               $ load only in hold, on before n starts to fall

* output buffer
xn2 o2 o1 vss vss sg13_lv_nmos w=4u l=0.13u             $ low threshold, catches the slow rise of o1 early
xp2 o2 o1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ weak, for the low threshold
xn3 o3 o2 vss vss sg13_lv_nmos w=4u l=0.13u             $ fan-out of two
xp3 o3 o2 vdd vdd sg13_lv_pmos w=8u l=0.13u             $ twice the NMOS
xn4 phi o3 vss vss sg13_lv_nmos w=10u l=0.13u           $ two switch drivers and the wire, about 80 fF
xp4 phi o3 vdd vdd sg13_lv_pmos w=20u l=0.13u           $ twice the NMOS

* Each unit is the smallest cap_cmim that meets the MIM area rule (1.15 um, 2.2 fF)
* and an instance of its own, so that each draws its own
* mismatch. The switch sits between the unit's lower plate and vss.

* bank 0, one unit
xb0n b0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u          $ 0.3 um a unit, Ron*C of a few ps
xb0c0 n b0 cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 1, two units
xb1n b1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ 0.3 um a unit
xb1c0 n b1 cap_cmim w=1.15u l=1.15u mm_ok=1
xb1c1 n b1 cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 2, four units
xb2n b2 t2 vss vss sg13_lv_nmos w=1.2u l=0.13u          $ 0.3 um a unit
xb2c0 n b2 cap_cmim w=1.15u l=1.15u mm_ok=1
xb2c1 n b2 cap_cmim w=1.15u l=1.15u mm_ok=1
xb2c2 n b2 cap_cmim w=1.15u l=1.15u mm_ok=1
xb2c3 n b2 cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 3, eight units
xb3n b3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u          $ 0.3 um a unit
xb3c0 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c1 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c2 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c3 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c4 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c5 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c6 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1
xb3c7 n b3 cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 4, sixteen units
xb4n b4 t4 vss vss sg13_lv_nmos w=4.8u l=0.13u          $ 0.3 um a unit
xb4c0 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c1 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c2 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c3 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c4 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c5 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c6 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c7 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c8 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c9 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c10 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c11 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c12 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c13 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c14 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1
xb4c15 n b4 cap_cmim w=1.15u l=1.15u mm_ok=1

* bank 5, thirty-two units
xb5n b5 t5 vss vss sg13_lv_nmos w=9.6u l=0.13u          $ 0.3 um a unit
xb5c0 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c1 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c2 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c3 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c4 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c5 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c6 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c7 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c8 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c9 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c10 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c11 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c12 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c13 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c14 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c15 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c16 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c17 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c18 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c19 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c20 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c21 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c22 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c23 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c24 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c25 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c26 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c27 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c28 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c29 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c30 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
xb5c31 n b5 cap_cmim w=1.15u l=1.15u mm_ok=1
.ends delay_trim
