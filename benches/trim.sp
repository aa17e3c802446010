Edge trim of the sampling core over all 64 codes, both channels
.param code=32

* reltol 3e-4 moved the range by 0.1 ps, the largest step by 0.02 ps and the skew by 0.2 ps
* against 1e-4 at typ, at 0.7 of its time. It overrides the header's.
.options reltol=3e-4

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

xdut clk_in track_a track_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 sampling_core

* SWEEP
* The sampling edge is the p-side switch gate falling through vcm + 0.45 V,
* where the switch opens with the input at vcm. B's edge comes one cycle after
* A's, while A's discharge still leaves the shared bias about 1 mV low, so
* skew_ps reads 2.2 ps (fast) to 3.0 ps (slow_cold) more negative than a settled
* frame on the extracted core. Two track cycles also leave the trim node short of
* vddc, so channel A reads codes 62 and 63 about 10 ps short at slow_cold. The
* settled delays are in doc/failures/trim_bench_extracted_runtime.rst.
* The code bits are set with alter rather than alterparam, so the netlist is not
* parsed again for every code. Each transient stops once B's gate has crossed, and
* every earlier time point stays as it was. The 13.1 ns window only bounds the
* slowest edge (channel B at slow_cold, about 2.3 ns after its clock edge).
.control
set num_threads=1
setplot new
set results = $curplot
let supply = @vdd[dc]
let delay_a = vector(64)
let delay_b = vector(64)
save v(clk_in) v(xdut.xswap.g) v(xdut.xswbp.g) v(half_level) v(gate_level)
stop when time > 8.7n when v(xdut.xswbp.g) < v(gate_level)
let i = 0
while i < 64
  let bit = 0
  let weight = 1
  while bit < 6
    let bit_level = supply*(floor(i/weight) - 2*floor(i/(2*weight)))
    alter vta$&bit dc = $&bit_level
    alter vtb$&bit dc = $&bit_level
    let bit = bit + 1
    let weight = 2*weight
  end
  tran 10p 13.1n
  let half = v(half_level)[0]
  let level = v(gate_level)[0]
  meas tran edge_a trig v(clk_in) val=$&half rise=3 targ v(xdut.xswap.g) val=$&level fall=1
  meas tran edge_b trig v(clk_in) val=$&half rise=4 targ v(xdut.xswbp.g) val=$&level fall=1
  let {$results}.delay_a[i] = edge_a
  let {$results}.delay_b[i] = edge_b
  destroy $curplot
  setplot $results
  let i = i + 1
end

* FIGURES
let steps_a = delay_a[1,63] - delay_a[0,62]
let steps_b = delay_b[1,63] - delay_b[0,62]
let up_a = delay_a[63] - delay_a[32]
let down_a = delay_a[32] - delay_a[0]
let up_b = delay_b[63] - delay_b[32]
let down_b = delay_b[32] - delay_b[0]
let range_a = (up_a + down_a - abs(up_a - down_a))/2
let range_b = (up_b + down_b - abs(up_b - down_b))/2
let range_ps = 1e12*(range_a + range_b - abs(range_a - range_b))/2
let step_a = vecmax(steps_a)
let step_b = vecmax(steps_b)
let step_ps = 1e12*(step_a + step_b + abs(step_a - step_b))/2
let step_mean_ps = 1e12*(delay_a[63] - delay_a[0] + delay_b[63] - delay_b[0])/126
let nonmonotonic_steps = 63*mean(steps_a le 0) + 63*mean(steps_b le 0)
let skew_ps = 1e12*(delay_a[32] - delay_b[32])
let delay_a0_ps = 1e12*delay_a[0]
let delay_a32_ps = 1e12*delay_a[32]
let delay_a63_ps = 1e12*delay_a[63]
print range_ps step_ps step_mean_ps nonmonotonic_steps skew_ps
print delay_a0_ps delay_a32_ps delay_a63_ps
.endc
