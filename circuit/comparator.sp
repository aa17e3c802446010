.include comparator_core.sp
.include bit_latch.sp

* COMPARATOR WITH ELEVEN BIT LATCHES
.subckt comparator inp inn clk en clr sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dp11 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 vdd vss
xcore inp inn clk en setp setn vdd vss comparator_core

* clear
xcp clrb clr vdd vdd sg13_lv_pmos w=2u l=0.13u           $ 22 clear PMOS
xcn clrb clr vss vss sg13_lv_nmos w=1u l=0.13u

* bit latches, output stage sized for 0.15 fF per unit of weight and the wire
xb1 setp setn sel1 clrb dp1 dn1 vdd vss bit_latch wp=4 wn=2 ws=2      $ 236 units and 6 fF of wire, 41 fF
xb2 setp setn sel2 clrb dp2 dn2 vdd vss bit_latch wp=2 wn=1 ws=1.5    $ 126 units and 3 fF, 22 fF
xb3 setp setn sel3 clrb dp3 dn3 vdd vss bit_latch wp=1.2 wn=0.6 ws=1  $ 68 units and 3 fF, 13 fF
xb4 setp setn sel4 clrb dp4 dn4 vdd vss bit_latch wp=0.8 wn=0.4       $ 37 units and 3 fF, 9 fF
xb5 setp setn sel5 clrb dp5 dn5 vdd vss bit_latch
xb6 setp setn sel6 clrb dp6 dn6 vdd vss bit_latch
xb7 setp setn sel7 clrb dp7 dn7 vdd vss bit_latch
xb8 setp setn sel8 clrb dp8 dn8 vdd vss bit_latch
xb9 setp setn sel9 clrb dp9 dn9 vdd vss bit_latch
xb10 setp setn sel10 clrb dp10 dn10 vdd vss bit_latch
xb11 setp setn sel11 clrb dp11 dn11 vdd vss bit_latch                $ a logic buffer's input
.ends comparator
