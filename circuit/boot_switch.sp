* BOOTSTRAPPED SWITCH
* The well of xs, xin and xk is cb, which xin ties to the input while tracking and
* x1 ties to vss in hold, so the gate never sees more than vdd over the bulk and
* no junction to the held plate is forward biased.
* Everything that times the sampling edge runs on vddc. The boot capacitor's
* recharge and the isolated wells' n-rings stay on vdd, because their current
* follows the input.
.subckt boot_switch phi vin vin_opposite out vddc vdd vss
xhn hold phi vss vss sg13_lv_nmos w=8u l=0.13u          $ xp and 40 fF of drawn wire
xhp hold phi vddc vddc sg13_lv_pmos w=16u l=0.13u       $ twice the NMOS

* x1 lets go of cb one gate after the pull-down lets go of g. It holds cb while ct
* first pours into the gate, so cb never swings below vss.
xdn phi_late hold vss vss sg13_lv_nmos w=0.5u l=0.13u   $ small, it only adds a gate delay
xdp phi_late hold vddc vddc sg13_lv_pmos w=1u l=0.13u   $ twice the NMOS
xwn1 bottom_hold phi bottom_mid vss sg13_lv_nmos w=4u l=0.13u $ stacked, so twice a single gate
xwn2 bottom_mid phi_late vss vss sg13_lv_nmos w=4u l=0.13u $ as xwn1
xwp1 bottom_hold phi vddc vddc sg13_lv_pmos w=4u l=0.13u $ x1 closes as fast as xp at the sampling edge
xwp2 bottom_hold phi_late vddc vddc sg13_lv_pmos w=4u l=0.13u $ as xwp1

* sampling device and its well
xs out g vin cb sg13_lv_nmos w=20u l=0.13u ng=4         $ Ron under 60 ohm at slow
xin vin g cb cb sg13_lv_nmos w=6u l=0.13u ng=2          $ ties the boot capacitor and the well to the input
xwell cb vdd vss isolbox w=14.59u l=8.9u                $ drawn: xs, xin, xk, two dummies and the tap in 12.49 x 6.8 um

* Always off, as xs is in hold, from the opposite input to the same plate, so that
* the input's feedthrough onto the held plate is common to both plates.
xx out vss vin_opposite vss sg13_lv_nmos w=20u l=0.13u ng=4 $ a copy of xs

* boot capacitor
xcb ct cb cap_cmim w=22u l=22u                          $ about 750 fF, ten times the gate node
xch ct g vdd ct sg13_lv_pmos w=4u l=0.13u               $ recharges ct to vdd within the hold
x1 cb bottom_hold vss vss sg13_lv_nmos w=12u l=0.13u    $ pulls the well to vss as fast as the gate falls

* gate connection
xtop g gp ct ct sg13_lv_pmos w=8u l=0.13u               $ ct to the gate while tracking, wide for a fast boost
xoff gp phi vddc vddc sg13_lv_pmos w=4u l=0.13u         $ outruns xk at the sampling edge
xon gp phi cb vss sg13_lv_nmos w=1u l=0.13u             $ starts the boost while g is still low, small node
xk gp g cb cb sg13_lv_nmos w=1u l=0.13u                 $ holds gp at the input once boosted, small node

* cascoded gate pull-down
xc g vddc pd pd sg13_lv_nmos w=24u l=0.13u ng=3         $ cascode in its own well, keeps g - pd under 1.6 V
xpwell pd vdd vss isolbox w=10.35u l=11.9u              $ drawn: xc in 8 um fingers, two dummies and the tap
xp pd hold vss vss sg13_lv_nmos w=16u l=0.13u ng=2      $ sets the sampling edge
.ends boot_switch
