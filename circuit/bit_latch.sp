* BIT LATCH
* Set by setp or setn while sel is high, cleared by clrb low. A latch only changes while the
* comparator has a decision out, so it listens only while clk and en are high. xp and xn are held
* both ways. A cleared node left floating loses charge to the stacks' middle node whenever setp or
* setn rises for a later bit, and its own NMOS keeper then finishes the flip a few ns later.
* Both sides share the selecting device, because setp and setn never rise together.
.subckt bit_latch setp setn sel clrb dp dn vdd vss wp=0.6 wn=0.3 ws=0.7
xsel mid sel vss vss sg13_lv_nmos w={ws*1e-6} l=0.13u

* p side
xsp xp setp mid vss sg13_lv_nmos w={ws*1e-6} l=0.13u     $ 11 of these load setp
xcp xp clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ clears within one low phase against the keeper
xop dp xp vdd vdd sg13_lv_pmos w={wp*1e-6} l=0.13u
xon dp xp vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u
xkp xp dp vss vss sg13_lv_nmos w=0.15u l=0.5u            $ keepers, weak against the clear and the stack
xhp xp dp vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* n side
xsn xn setn mid vss sg13_lv_nmos w={ws*1e-6} l=0.13u
xcn xn clrb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xo2p dn xn vdd vdd sg13_lv_pmos w={wp*1e-6} l=0.13u
xo2n dn xn vss vss sg13_lv_nmos w={wn*1e-6} l=0.13u
xkn xn dn vss vss sg13_lv_nmos w=0.15u l=0.5u
xhn xn dn vdd vdd sg13_lv_pmos w=0.15u l=0.5u
.ends bit_latch
