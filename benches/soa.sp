Terminal voltages of the bootstrapped switches with a 1.1 V input peak on each side
.param fin=25e6
.param amplitude=0.5
.param peak_time=14.525n

* SUPPLIES AND CLOCK
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vref vref 0 {vref}
vclk clock_source 0 pulse(0 {vdd} 1.2n 50p 50p 1.2n 2.5n)
rclk clock_source clk_in 50

* TRACK REQUESTS
* A samples on rising edges 5, 21 and 37, B eight cycles later, each after 4 cycles of tracking.
vreqa request_a 0 pulse({vdd} 0 2.45n 50p 50p 9.95n 40n)
vreqb request_b 0 pulse({vdd} 0 22.45n 50p 50p 9.95n 40n)
xbna track_a request_a 0 0 sg13_lv_nmos w=1u l=0.13u
xbpa track_a request_a vdd vdd sg13_lv_pmos w=2u l=0.13u
xbnb track_b request_b 0 0 sg13_lv_nmos w=1u l=0.13u
xbpb track_b request_b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ic v(xdut.qa)=0 v(xdut.qb)=0
.ic v(topap)={vcm} v(topan)={vcm} v(topbp)={vcm} v(topbn)={vcm}

* MID-SCALE TRIM CODES
vt5 code_high 0 {vdd}
vt0 code_low 0 0

* INPUT FROM 25 OHM PER SIDE
* One period per frame, peaking on vinp near A's sampling edge, so A samples
* vinp at 1.1 V and vinn at 0.1 V, B the other way round, and every held plate
* sees the input swing to the far rail during hold.
vinp source_p 0 sin({vcm} {amplitude} {fin} 0 0 {90-360*fin*peak_time})
vinn source_n 0 sin({vcm} {-amplitude} {fin} 0 0 {90-360*fin*peak_time})
rinp source_p vinp 25
rinn source_n vinn 25

* LOADS
xdacap topap vref vref vref vref vref vref vref vref vref vref 0 capdac
xdacan topan vref vref vref vref vref vref vref vref vref vref 0 capdac
xcmpap topap 0 cparasitic c=15f
xcmpan topan 0 cparasitic c=15f
xloadbp topbp 0 cap_cmim w=26.9u l=26.9u
xloadbn topbn 0 cap_cmim w=26.9u l=26.9u
xclkload clkb 0 cparasitic c=30f

xdut clk_in track_a track_b code_low code_low code_low code_low code_low code_high
+ code_low code_low code_low code_low code_low code_high
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd 0 sampling_core_wells

* LARGEST TERMINAL-PAIR VOLTAGE
* Every MOS of the four switches, gd, gs, gb, ds, db and sb, over three frames.
.control
set num_threads=1
save v(vdd) v(vddc) v(phia) v(phib) v(vinp) v(vinn) v(topap) v(topan) v(topbp) v(topbn)
save v(xdut.xswap.hold) v(xdut.xswap.phi_late) v(xdut.xswap.bottom_hold) v(xdut.xswap.bottom_mid) v(xdut.xswap.g) v(xdut.xswap.cb) v(xdut.xswap.ct) v(xdut.xswap.gp) v(xdut.xswap.pd) v(xdut.xswan.hold) v(xdut.xswan.phi_late) v(xdut.xswan.bottom_hold) v(xdut.xswan.bottom_mid) v(xdut.xswan.g) v(xdut.xswan.cb) v(xdut.xswan.ct) v(xdut.xswan.gp) v(xdut.xswan.pd) v(xdut.xswbp.hold) v(xdut.xswbp.phi_late) v(xdut.xswbp.bottom_hold) v(xdut.xswbp.bottom_mid) v(xdut.xswbp.g) v(xdut.xswbp.cb) v(xdut.xswbp.ct) v(xdut.xswbp.gp) v(xdut.xswbp.pd) v(xdut.xswbn.hold) v(xdut.xswbn.phi_late) v(xdut.xswbn.bottom_hold) v(xdut.xswbn.bottom_mid) v(xdut.xswbn.g) v(xdut.xswbn.cb) v(xdut.xswbn.ct) v(xdut.xswbn.gp) v(xdut.xswbn.pd)
tran 50p 125n
define larger(p, q) (p + q + abs(p - q))/2
define terminals(d, g, s, b) larger(larger(larger(vecmax(abs(g - d)), vecmax(abs(g - s))), larger(vecmax(abs(g - b)), vecmax(abs(d - s)))), larger(vecmax(abs(d - b)), vecmax(abs(s - b))))
let zero = 0*v(vdd)
let vmax_v = 0

* xswap
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.hold), v(phia), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.hold), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.phi_late), v(xdut.xswap.hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.phi_late), v(xdut.xswap.hold), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.bottom_hold), v(phia), v(xdut.xswap.bottom_mid), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.bottom_mid), v(xdut.xswap.phi_late), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.bottom_hold), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.bottom_hold), v(xdut.xswap.phi_late), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(topap), v(xdut.xswap.g), v(vinp), v(xdut.xswap.cb)))
let vmax_v = larger(vmax_v, terminals(v(vinp), v(xdut.xswap.g), v(xdut.xswap.cb), v(xdut.xswap.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.ct), v(xdut.xswap.g), v(vdd), v(xdut.xswap.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.cb), v(xdut.xswap.bottom_hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.g), v(xdut.xswap.gp), v(xdut.xswap.ct), v(xdut.xswap.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.gp), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.gp), v(phia), v(xdut.xswap.cb), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.gp), v(xdut.xswap.g), v(xdut.xswap.cb), v(xdut.xswap.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.g), v(vddc), v(xdut.xswap.pd), v(xdut.xswap.pd)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswap.pd), v(xdut.xswap.hold), zero, zero))

* xswan
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.hold), v(phia), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.hold), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.phi_late), v(xdut.xswan.hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.phi_late), v(xdut.xswan.hold), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.bottom_hold), v(phia), v(xdut.xswan.bottom_mid), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.bottom_mid), v(xdut.xswan.phi_late), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.bottom_hold), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.bottom_hold), v(xdut.xswan.phi_late), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(topan), v(xdut.xswan.g), v(vinn), v(xdut.xswan.cb)))
let vmax_v = larger(vmax_v, terminals(v(vinn), v(xdut.xswan.g), v(xdut.xswan.cb), v(xdut.xswan.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.ct), v(xdut.xswan.g), v(vdd), v(xdut.xswan.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.cb), v(xdut.xswan.bottom_hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.g), v(xdut.xswan.gp), v(xdut.xswan.ct), v(xdut.xswan.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.gp), v(phia), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.gp), v(phia), v(xdut.xswan.cb), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.gp), v(xdut.xswan.g), v(xdut.xswan.cb), v(xdut.xswan.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.g), v(vddc), v(xdut.xswan.pd), v(xdut.xswan.pd)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswan.pd), v(xdut.xswan.hold), zero, zero))

* xswbp
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.hold), v(phib), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.hold), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.phi_late), v(xdut.xswbp.hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.phi_late), v(xdut.xswbp.hold), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.bottom_hold), v(phib), v(xdut.xswbp.bottom_mid), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.bottom_mid), v(xdut.xswbp.phi_late), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.bottom_hold), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.bottom_hold), v(xdut.xswbp.phi_late), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(topbp), v(xdut.xswbp.g), v(vinp), v(xdut.xswbp.cb)))
let vmax_v = larger(vmax_v, terminals(v(vinp), v(xdut.xswbp.g), v(xdut.xswbp.cb), v(xdut.xswbp.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.ct), v(xdut.xswbp.g), v(vdd), v(xdut.xswbp.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.cb), v(xdut.xswbp.bottom_hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.g), v(xdut.xswbp.gp), v(xdut.xswbp.ct), v(xdut.xswbp.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.gp), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.gp), v(phib), v(xdut.xswbp.cb), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.gp), v(xdut.xswbp.g), v(xdut.xswbp.cb), v(xdut.xswbp.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.g), v(vddc), v(xdut.xswbp.pd), v(xdut.xswbp.pd)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbp.pd), v(xdut.xswbp.hold), zero, zero))

* xswbn
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.hold), v(phib), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.hold), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.phi_late), v(xdut.xswbn.hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.phi_late), v(xdut.xswbn.hold), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.bottom_hold), v(phib), v(xdut.xswbn.bottom_mid), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.bottom_mid), v(xdut.xswbn.phi_late), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.bottom_hold), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.bottom_hold), v(xdut.xswbn.phi_late), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(topbn), v(xdut.xswbn.g), v(vinn), v(xdut.xswbn.cb)))
let vmax_v = larger(vmax_v, terminals(v(vinn), v(xdut.xswbn.g), v(xdut.xswbn.cb), v(xdut.xswbn.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.ct), v(xdut.xswbn.g), v(vdd), v(xdut.xswbn.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.cb), v(xdut.xswbn.bottom_hold), zero, zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.g), v(xdut.xswbn.gp), v(xdut.xswbn.ct), v(xdut.xswbn.ct)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.gp), v(phib), v(vddc), v(vddc)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.gp), v(phib), v(xdut.xswbn.cb), zero))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.gp), v(xdut.xswbn.g), v(xdut.xswbn.cb), v(xdut.xswbn.cb)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.g), v(vddc), v(xdut.xswbn.pd), v(xdut.xswbn.pd)))
let vmax_v = larger(vmax_v, terminals(v(xdut.xswbn.pd), v(xdut.xswbn.hold), zero, zero))

let vin_peak_v = vecmax(v(vinp))
let gate_peak_v = vecmax(v(xdut.xswap.g))
print vmax_v vin_peak_v gate_peak_v
.endc
