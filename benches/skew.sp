Sampling-edge skew between the channels at trim code 32, both channels in their own frame slots

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
rclk clock_source clk_in 50

* TRACK REQUESTS
* Eight cycles apart, as in the frame: A samples on rising edge 3 after tracking from power-up,
* and B on rising edge 11 after three cycles of tracking. A request changes on a falling edge.
vreqa request_a 0 pwl(0 0 4.925n 0 4.975n {vdd})
vreqb request_b 0 pwl(0 {vdd} 17.425n {vdd} 17.475n 0 24.925n 0 24.975n {vdd})
xbna track_a request_a 0 0 sg13_lv_nmos w=1u l=0.13u
xbpa track_a request_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnb track_b request_b 0 0 sg13_lv_nmos w=1u l=0.13u
xbpb track_b request_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ic v(xdut.qa)=0 v(xdut.qb)=0
.ic v(topap)={vcm} v(topan)={vcm} v(topbp)={vcm} v(topbn)={vcm}

* TRIM CODE 32
vcode_high code_high 0 {vdd}
vcode_low code_low 0 0

* LEVELS FOR THE MEASURES
vhalf half_level 0 {vdd/2}
vgate gate_level 0 {vcm+0.45}

* INPUT AND LOADS
vcmp vcm_source 0 {vcm}
rinp vcm_source vinp 25
rinn vcm_source vinn 25
xcap topap 0 cap_cmim w=26.9u l=26.9u
xcan topan 0 cap_cmim w=26.9u l=26.9u
xcbp topbp 0 cap_cmim w=26.9u l=26.9u
xcbn topbn 0 cap_cmim w=26.9u l=26.9u
xclkload clkb 0 cparasitic c=30f

xdut clk_in track_a track_b code_low code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_low code_high
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 sampling_core

* EDGES
* The sampling edge is the p-side switch gate falling through vcm + 0.45 V, timed
* from the clk_in edge that the retimer takes.
.control
set num_threads=1
save v(clk_in) v(xdut.xswap.g) v(xdut.xswbp.g) v(half_level) v(gate_level)
tran 10p 29n
let half = v(half_level)[0]
let level = v(gate_level)[0]
meas tran edge_a trig v(clk_in) val=$&half rise=3 targ v(xdut.xswap.g) val=$&level fall=1
meas tran edge_b trig v(clk_in) val=$&half rise=11 targ v(xdut.xswbp.g) val=$&level fall=1
let skew_ps = 1e12*(edge_a - edge_b)
let delay_a_ps = 1e12*edge_a
let delay_b_ps = 1e12*edge_b
print skew_ps delay_a_ps delay_b_ps
.endc
