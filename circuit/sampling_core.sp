* CLOCK INPUT BUFFER
.subckt clock_buffer clk_in clkr clkb vdd vss
xn1 c1 clk_in vss vss sg13_lv_nmos w=4u l=0.13u         $ 15 fF on the 50 ohm line, under 1 ps
xp1 c1 clk_in vdd vdd sg13_lv_pmos w=8u l=0.13u         $ twice the NMOS for equal edges
xn2 clkr c1 vss vss sg13_lv_nmos w=6u l=0.13u           $ two retimers and their wires, about 50 fF
xp2 clkr c1 vdd vdd sg13_lv_pmos w=12u l=0.13u          $ twice the NMOS
xn3 clkb c1 vss vss sg13_lv_nmos w=5u l=0.13u           $ two clock gates and the bridge, about 30 fF
xp3 clkb c1 vdd vdd sg13_lv_pmos w=10u l=0.13u          $ twice the NMOS
.ends clock_buffer

* RETIMER
.subckt retimer clk d x q vdd vss
xn1 ckn clk vss vss sg13_lv_nmos w=2u l=0.13u           $ local phases, wide for matching between channels
xp1 ckn clk vdd vdd sg13_lv_pmos w=4u l=0.13u           $ twice the NMOS
xn2 ckp ckn vss vss sg13_lv_nmos w=4u l=0.13u           $ drives the slave gates, about 10 fF
xp2 ckp ckn vdd vdd sg13_lv_pmos w=8u l=0.13u           $ twice the NMOS

* master, transparent while clk is low
xn3 d ckn a vss sg13_lv_nmos w=1u l=0.13u               $ input gate into one inverter
xp3 d ckp a vdd sg13_lv_pmos w=1u l=0.13u               $ as the NMOS, both pass a full swing
xn4 b a vss vss sg13_lv_nmos w=2u l=0.13u               $ drives the slave gate
xp4 b a vdd vdd sg13_lv_pmos w=4u l=0.13u               $ twice the NMOS
xn5 c b vss vss sg13_lv_nmos w=0.3u l=0.3u              $ weak keeper, overwritten by the input gate
xp5 c b vdd vdd sg13_lv_pmos w=0.3u l=0.3u              $ weak keeper
xn6 c ckp a vss sg13_lv_nmos w=0.3u l=0.13u             $ minimum, the keeper sets the current
xp6 c ckn a vdd sg13_lv_pmos w=0.3u l=0.13u             $ minimum

* slave, transparent while clk is high
xn7 b ckp s vss sg13_lv_nmos w=3u l=0.13u               $ wide, so that the clock edge alone sets q
xp7 b ckn s vdd sg13_lv_pmos w=3u l=0.13u               $ as the NMOS
xn8 q s vss vss sg13_lv_nmos w=3u l=0.13u               $ drives the output inverter and the load switch
xp8 q s vdd vdd sg13_lv_pmos w=6u l=0.13u               $ twice the NMOS
xn9 t q vss vss sg13_lv_nmos w=0.3u l=0.3u              $ weak keeper, overwritten by the slave gate
xp9 t q vdd vdd sg13_lv_pmos w=0.3u l=0.3u              $ weak keeper
xn10 t ckn s vss sg13_lv_nmos w=0.3u l=0.13u            $ minimum, the keeper sets the current
xp10 t ckp s vdd sg13_lv_pmos w=0.3u l=0.13u            $ minimum

* outputs, the request and its inverse
xn11 x q vss vss sg13_lv_nmos w=6u l=0.13u              $ trim input gates, about 30 fF
xp11 x q vdd vdd sg13_lv_pmos w=12u l=0.13u             $ twice the NMOS
.ends retimer

* SHARED TRIM BIAS
.subckt trim_bias vbn vbp vdd vss
xr vdd vbn vss rppd w=0.5u l=66u                        $ 34 kohm, sets I = (vdd - Vgs,n)/R
xnd vbn vbn vss vss sg13_lv_nmos w=2u l=1u              $ reference for the starving device and the trip stage
xcn vbn vss cap_cmim w=26u l=26u                        $ 1 pF against the kick of each starting discharge
xnm vbp vbn vss vss sg13_lv_nmos w=2u l=2u              $ half of I for the PMOS reference, to save power
xpd vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u              $ PMOS reference at half of I, so xcl carries 12 times it
xcp vbp vdd cap_cmim w=4u l=4u                          $ 25 fF, quiets the PMOS reference
.ends trim_bias

* DELAY TRIM
* The edge that x rises on is delayed by R*C/N per unit. The node n falls from vdd
* at a constant current N*I and the trip stage flips where its NMOS, a copy of
* the bias diode, carries the copied current, so the swing is I*R.
.subckt delay_trim x xn phi t0 t1 t2 t3 t4 t5 vbn vbp vdd vss
xpre n x vdd vdd sg13_lv_pmos w=2u l=0.13u              $ precharge within a track phase
xsw n x m vss sg13_lv_nmos w=12u l=0.13u                $ small drop at the starving current
xst m vbn vss vss sg13_lv_nmos w=40u l=1u ng=20         $ N = 20 copies of the diode, R/N = 1.7 kohm per unit

* trip stage
xcn o1 n vss vss sg13_lv_nmos w=12u l=1u ng=6           $ six diodes, trips at Vgs,n with six times I
xcl l vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=6          $ twelve PMOS references, about six times I
xce o1 xn l vdd sg13_lv_pmos w=3u l=0.13u               $ load only in hold, on before n starts to fall

* output buffer
xn2 o2 o1 vss vss sg13_lv_nmos w=4u l=0.13u             $ low threshold, catches the slow rise of o1 early
xp2 o2 o1 vdd vdd sg13_lv_pmos w=0.8u l=0.13u           $ weak, for the low threshold
xn3 o3 o2 vss vss sg13_lv_nmos w=4u l=0.13u             $ fan-out of two
xp3 o3 o2 vdd vdd sg13_lv_pmos w=8u l=0.13u             $ twice the NMOS
xn4 phi o3 vss vss sg13_lv_nmos w=10u l=0.13u           $ two switch drivers and the wire, about 80 fF
xp4 phi o3 vdd vdd sg13_lv_pmos w=20u l=0.13u           $ twice the NMOS

* Each unit is a minimum cap_cmim of its own (2.1 fF), so that each draws its own
* mismatch. The switch sits between the unit's lower plate and vss.

* bank 0, one unit
xb0n b0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u          $ 0.3 um a unit, Ron*C of a few ps
xb0c0 n b0 cap_cmim w=1.14u l=1.14u mm_ok=1

* bank 1, two units
xb1n b1 t1 vss vss sg13_lv_nmos w=0.6u l=0.13u          $ 0.3 um a unit
xb1c0 n b1 cap_cmim w=1.14u l=1.14u mm_ok=1
xb1c1 n b1 cap_cmim w=1.14u l=1.14u mm_ok=1

* bank 2, four units
xb2n b2 t2 vss vss sg13_lv_nmos w=1.2u l=0.13u          $ 0.3 um a unit
xb2c0 n b2 cap_cmim w=1.14u l=1.14u mm_ok=1
xb2c1 n b2 cap_cmim w=1.14u l=1.14u mm_ok=1
xb2c2 n b2 cap_cmim w=1.14u l=1.14u mm_ok=1
xb2c3 n b2 cap_cmim w=1.14u l=1.14u mm_ok=1

* bank 3, eight units
xb3n b3 t3 vss vss sg13_lv_nmos w=2.4u l=0.13u          $ 0.3 um a unit
xb3c0 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c1 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c2 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c3 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c4 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c5 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c6 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1
xb3c7 n b3 cap_cmim w=1.14u l=1.14u mm_ok=1

* bank 4, sixteen units
xb4n b4 t4 vss vss sg13_lv_nmos w=4.8u l=0.13u          $ 0.3 um a unit
xb4c0 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c1 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c2 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c3 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c4 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c5 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c6 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c7 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c8 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c9 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c10 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c11 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c12 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c13 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c14 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1
xb4c15 n b4 cap_cmim w=1.14u l=1.14u mm_ok=1

* bank 5, thirty-two units
xb5n b5 t5 vss vss sg13_lv_nmos w=9.6u l=0.13u          $ 0.3 um a unit
xb5c0 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c1 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c2 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c3 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c4 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c5 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c6 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c7 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c8 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c9 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c10 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c11 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c12 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c13 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c14 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c15 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c16 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c17 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c18 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c19 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c20 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c21 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c22 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c23 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c24 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c25 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c26 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c27 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c28 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c29 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c30 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
xb5c31 n b5 cap_cmim w=1.14u l=1.14u mm_ok=1
.ends delay_trim

* BOOTSTRAPPED SWITCH
* The well of xs, xin and xk is cb, which xin ties to the input while tracking and
* x1 ties to vss in hold, so the gate never sees more than vdd over the bulk and
* no junction to the held plate is forward biased.
.subckt boot_switch phi vin out vdd vss
xhn hold phi vss vss sg13_lv_nmos w=4u l=0.13u          $ drives xp, about 30 fF
xhp hold phi vdd vdd sg13_lv_pmos w=8u l=0.13u          $ twice the NMOS

* x1 lets go of cb one gate after the pull-down lets go of g. It holds cb while ct
* first pours into the gate, so cb never swings below vss.
xdn phi_late hold vss vss sg13_lv_nmos w=0.5u l=0.13u   $ small, it only adds a gate delay
xdp phi_late hold vdd vdd sg13_lv_pmos w=1u l=0.13u     $ twice the NMOS
xwn1 bottom_hold phi bottom_mid vss sg13_lv_nmos w=4u l=0.13u $ stacked, so twice a single gate
xwn2 bottom_mid phi_late vss vss sg13_lv_nmos w=4u l=0.13u $ as xwn1
xwp1 bottom_hold phi vdd vdd sg13_lv_pmos w=4u l=0.13u  $ x1 closes as fast as xp at the sampling edge
xwp2 bottom_hold phi_late vdd vdd sg13_lv_pmos w=4u l=0.13u $ as xwp1

* sampling device and its well
xs out g vin cb sg13_lv_nmos w=20u l=0.13u ng=4         $ Ron under 60 ohm at slow
xin vin g cb cb sg13_lv_nmos w=6u l=0.13u ng=2          $ ties the boot capacitor and the well to the input
xwell cb vdd vss isolbox w=12u l=8u                     $ well of xs, xin and xk, tied to cb

* boot capacitor
xcb ct cb cap_cmim w=22u l=22u                          $ about 750 fF, ten times the gate node
xch ct g vdd ct sg13_lv_pmos w=4u l=0.13u               $ recharges ct to vdd within the hold
x1 cb bottom_hold vss vss sg13_lv_nmos w=12u l=0.13u    $ pulls the well to vss as fast as the gate falls

* gate connection
xtop g gp ct ct sg13_lv_pmos w=8u l=0.13u               $ ct to the gate while tracking, wide for a fast boost
xoff gp phi vdd vdd sg13_lv_pmos w=4u l=0.13u           $ outruns xk at the sampling edge
xon gp phi cb vss sg13_lv_nmos w=1u l=0.13u             $ starts the boost while g is still low, small node
xk gp g cb cb sg13_lv_nmos w=1u l=0.13u                 $ holds gp at the input once boosted, small node

* cascoded gate pull-down
xc g vdd pd pd sg13_lv_nmos w=24u l=0.13u ng=3          $ cascode in its own well, keeps g - pd under 1.6 V
xpwell pd vdd vss isolbox w=6u l=4u                     $ own well of xc, tied to pd
xp pd hold vss vss sg13_lv_nmos w=16u l=0.13u ng=2      $ sets the sampling edge
.ends boot_switch

* SAMPLING CORE
.subckt sampling_core clk_in track_a track_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ vinp vinn topap topan topbp topbn clkb phia phib vdd vss
xclk clk_in clkr clkb vdd vss clock_buffer

* equal clock wires to both retimers
xwca clkr vss cparasitic c=15f
xwcb clkr vss cparasitic c=15f

* channel A
xreta clkr track_a xa qa vdd vss retimer
xtrima xa qa phia ta0 ta1 ta2 ta3 ta4 ta5 vbn vbp vdd vss delay_trim
xwa phia vss cparasitic c=15f
xswap phia vinp topap vdd vss boot_switch
xswan phia vinn topan vdd vss boot_switch

* channel B
xretb clkr track_b xb qb vdd vss retimer
xtrimb xb qb phib tb0 tb1 tb2 tb3 tb4 tb5 vbn vbp vdd vss delay_trim
xwb phib vss cparasitic c=15f
xswbp phib vinp topbp vdd vss boot_switch
xswbn phib vinn topbn vdd vss boot_switch

xbias vbn vbp vdd vss trim_bias
.ends sampling_core
