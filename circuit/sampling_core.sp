.include clock_buffer.sp
.include retimer.sp
.include trim_bias.sp
.include delay_trim.sp
.include boot_switch.sp

* SAMPLING CORE
.subckt sampling_core clk_in track_a track_b ta0 ta1 ta2 ta3 ta4 ta5 tb0 tb1 tb2 tb3 tb4 tb5
+ vinp vinn topap topan topbp topbn clkb phia phib vddc vdd vss
xclk clk_in clkr clkb vddc vss clock_buffer

* trim bias
xbias vbn vbp vddc vss trim_bias

* channel A
xreta clkr track_a xa qa vddc vss retimer
xtrima xa qa phia ta0 ta1 ta2 ta3 ta4 ta5 vbn vbp vddc vss delay_trim
xswap phia vinp vinn topap vddc vdd vss boot_switch
xswan phia vinn vinp topan vddc vdd vss boot_switch
xdca vddc vss cap_cmim w=30u l=30u m=4                  $ 5.5 pF, five times what an edge switches (1.3 pC from vddc)

* channel B
xretb clkr track_b xb qb vddc vss retimer
xtrimb xb qb phib tb0 tb1 tb2 tb3 tb4 tb5 vbn vbp vddc vss delay_trim
xswbp phib vinp vinn topbp vddc vdd vss boot_switch
xswbn phib vinn vinp topbn vddc vdd vss boot_switch
xdcb vddc vss cap_cmim w=30u l=30u m=4                  $ as xdca
.ends sampling_core
