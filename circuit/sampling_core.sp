.include clock_buffer.sp
.include retimer.sp
.include trim_bias.sp
.include delay_trim.sp
.include boot_switch.sp

* SAMPLING CORE
.subckt sampling_core clk_in track_a track_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd vss
xclk clk_in clkr clkb vddc vss clock_buffer

* equal clock wires to both retimers
xwca clkr vss cparasitic c=15f
xwcb clkr vss cparasitic c=15f

* trim bias and its lines to both trims
xbias vbn vbp vddc vss trim_bias
xwna vbn vss cparasitic c=10f
xwnb vbn vss cparasitic c=10f
xwpa vbp vss cparasitic c=10f
xwpb vbp vss cparasitic c=10f

* input wires to the four switches
xwinpa vinp vss cparasitic c=8f
xwinna vinn vss cparasitic c=8f
xwinpb vinp vss cparasitic c=8f
xwinnb vinn vss cparasitic c=8f

* channel A
xreta clkr track_a xa qa vddc vss retimer
xtrima xa qa phia ta0 ta1 ta2 ta3 ta4 ta5 vbn vbp vddc vss delay_trim
xwa phia vss cparasitic c=15f
xswap phia vinp topap vddc vdd vss boot_switch
xswan phia vinn topan vddc vdd vss boot_switch

* channel B
xretb clkr track_b xb qb vddc vss retimer
xtrimb xb qb phib tb0 tb1 tb2 tb3 tb4 tb5 vbn vbp vddc vss delay_trim
xwb phib vss cparasitic c=15f
xswbp phib vinp topbp vddc vdd vss boot_switch
xswbn phib vinn topbn vddc vdd vss boot_switch
.ends sampling_core
