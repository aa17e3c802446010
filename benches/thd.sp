Held-sample THD of channel A with its capacitor DAC, 24.2 MHz at 1.6 Vpp differential
.param fin={25e6*31/32}
.param amplitude=0.4

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vref}
vclk clock_source 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
rclk clock_source clk_in 50

* TRACK REQUESTS
* A tracks for 4 cycles of each 16 and samples on rising edges 5, 21, 37 ...
* The request changes on a falling edge, as the logic drives it. B stays in hold.
vreqa request_a 0 pulse({vdd} 0 2.45n 50p 50p 9.95n 40n)
xbna track_a request_a 0 0 sg13_lv_nmos w=1u l=0.13u
xbpa track_a request_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnb track_b vdd 0 0 sg13_lv_nmos w=1u l=0.13u
xbpb track_b vdd vdd vdd sg13_lv_pmos w=2u l=0.13u
.ic v(xdut.qa)=0 v(xdut.qb)=0
.ic v(topap)={vcm} v(topan)={vcm} v(topbp)={vcm} v(topbn)={vcm}

* MID-SCALE TRIM CODES
vt5 code_high 0 {vdd}
vt0 code_low 0 0

* INPUT FROM 25 OHM PER SIDE
* Coherent: 32 samples at 25 MS/s hold exactly one period of the alias.
vinp source_p 0 sin({vcm} {amplitude} {fin})
vinn source_n 0 sin({vcm} {-amplitude} {fin})
rinp source_p vinp 25
rinn source_n vinn 25

* LOADS
* The capacitor DAC's bottom plates sit at vref, as after a conversion.
xdacap topap vref vref vref vref vref vref vref vref vref 0 capdac
xdacan topan vref vref vref vref vref vref vref vref vref 0 capdac
xcmpap topap 0 cparasitic c=15f
xcmpan topan 0 cparasitic c=15f
xloadbp topbp 0 cap_cmim w=26.9u l=26.9u
xloadbn topbn 0 cap_cmim w=26.9u l=26.9u
xclkload clkb 0 cparasitic c=30f

xdut clk_in track_a track_b code_low code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_low code_high
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 sampling_core

* LEVEL FOR THE SAMPLING EDGE
vgate gate_level 0 {vcm+0.45}

* HELD SAMPLES
* Frames 0 and 1 settle the trim and the boot capacitors, and 32 frames follow.
* Each sample is read 1 ns after the switch gate falls through vcm + 0.45 V and
* again 22.5 ns later, near the time of decision 10.
.control
set num_threads=1
setplot new
set results = $curplot
let index = vector(32)
setscale index
let early = vector(32)
let late = vector(32)
save v(topap) v(topan) v(xdut.xswap.g) v(gate_level)
tran 50p 1375n
let level = v(gate_level)[0]
let held = v(topap) - v(topan)
let k = 0
while k < 32
  let edge_count = k + 3
  meas tran sampling_edge when v(xdut.xswap.g)=$&level fall=$&edge_count
  let read_early = sampling_edge + 1n
  let read_late = sampling_edge + 23.5n
  meas tran held_early find held at=$&read_early
  meas tran held_late find held at=$&read_late
  let {$results}.early[k] = held_early
  let {$results}.late[k] = held_late
  let k = k + 1
end
setplot $results
wrdata thd_samples.txt early late
.endc
