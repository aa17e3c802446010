Sampling-edge trim range of the drawn core at codes 0, 32 and 63, both channels
.param code=32

* SUPPLY AND CLOCK
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vclk clock_source 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
rclk clock_source clk_in 50

* TRACK REQUESTS
* Shortened frame: both channels hold at the operating point, A tracks from rising
* edge 0 and samples on edge 2, B tracks from edge 1 and samples on edge 3.
vreqa request_a 0 pulse({vdd} 0 0.1n 50p 50p 4.8n 20n)
vreqb request_b 0 pulse({vdd} 0 2.45n 50p 50p 4.95n 20n)
xbna track_a request_a 0 0 sg13_lv_nmos w=1u l=0.13u
xbpa track_a request_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnb track_b request_b 0 0 sg13_lv_nmos w=1u l=0.13u
xbpb track_b request_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ic v(xdut.qa)=0 v(xdut.qb)=0
.ic v(topap)={vcm} v(topan)={vcm} v(topbp)={vcm} v(topbn)={vcm}

* TRIM CODES
vta0 ta0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vta1 ta1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vta2 ta2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vta3 ta3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vta4 ta4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vta5 ta5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vtb0 tb0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtb1 tb1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtb2 tb2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtb3 tb3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtb4 tb4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtb5 tb5 0 {vdd*(floor(code/32)-2*floor(code/64))}

* LEVEL FOR THE MEASURES
vhalf half_level 0 {vdd/2}

* INPUT AND LOADS
vcmp vcm_source 0 {vcm}
rinp vcm_source vinp 25
rinn vcm_source vinn 25
xcap topap 0 cap_cmim w=26.9u l=26.9u
xcan topan 0 cap_cmim w=26.9u l=26.9u
xcbp topbp 0 cap_cmim w=26.9u l=26.9u
xcbn topbn 0 cap_cmim w=26.9u l=26.9u
xclkload clkb 0 cparasitic c=30f

xdut clk_in track_a track_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 sampling_core

* SWEEP
* The edge is taken where phia and phib, the switch drivers' inputs, fall through
* vddc/2. They are ports, so every extracted netlist keeps them by name. The hold
* drivers add the same delay at every code, so the range is that of the gates.
.control
set num_threads=1
setplot new
set results = $curplot
let codes = vector(3)
let codes[1] = 32
let codes[2] = 63
let delay_a = vector(3)
let delay_b = vector(3)
let gate_a = vector(3)
let gate_b = vector(3)
let i = 0
while i < 3
  let this_code = codes[i]
  alterparam code = $&this_code
  reset
  save v(clk_in) v(phia) v(phib) v(half_level) v(xdut.xswap.g) v(xdut.xswbp.g)
  tran 10p 13.1n
  let half = v(half_level)[0]
  meas tran edge_a trig v(clk_in) val=$&half rise=3 targ v(phia) val=$&half fall=1
  meas tran edge_b trig v(clk_in) val=$&half rise=4 targ v(phib) val=$&half fall=1
  meas tran gate_a trig v(clk_in) val=$&half rise=3 targ v(xdut.xswap.g) val=$&half fall=1
  meas tran gate_b trig v(clk_in) val=$&half rise=4 targ v(xdut.xswbp.g) val=$&half fall=1
  let {$results}.delay_a[i] = edge_a
  let {$results}.delay_b[i] = edge_b
  let {$results}.gate_a[i] = gate_a
  let {$results}.gate_b[i] = gate_b
  destroy $curplot
  setplot $results
  let i = i + 1
end

* FIGURES
let up_a = delay_a[2] - delay_a[1]
let down_a = delay_a[1] - delay_a[0]
let up_b = delay_b[2] - delay_b[1]
let down_b = delay_b[1] - delay_b[0]
let range_a = (up_a + down_a - abs(up_a - down_a))/2
let range_b = (up_b + down_b - abs(up_b - down_b))/2
let range_ps = 1e12*(range_a + range_b - abs(range_a - range_b))/2
let range_a_ps = 1e12*range_a
let range_b_ps = 1e12*range_b
let skew_ps = 1e12*(delay_a[1] - delay_b[1])
let gate_skew_ps = 1e12*(gate_a[1] - gate_b[1])
print range_ps range_a_ps range_b_ps skew_ps gate_skew_ps

* DELAYS AT CODES 0, 32 AND 63
let phia_0_ps = 1e12*delay_a[0]
let phia_32_ps = 1e12*delay_a[1]
let phia_63_ps = 1e12*delay_a[2]
let phib_63_ps = 1e12*delay_b[2]
let gate_a_0_ps = 1e12*gate_a[0]
let gate_a_32_ps = 1e12*gate_a[1]
let gate_a_63_ps = 1e12*gate_a[2]
let gate_b_63_ps = 1e12*gate_b[2]
print phia_0_ps phia_32_ps phia_63_ps phib_63_ps gate_a_0_ps gate_a_32_ps gate_a_63_ps gate_b_63_ps
.endc
