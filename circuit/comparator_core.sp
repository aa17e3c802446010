* COMPARATOR CORE
* The PMOS pair carries every decision below about 0.45 V, so decisions 3 to 11 see one input pair
* and one latch. The NMOS pair only helps near 0.6 V, where the PMOS pair is in weak inversion at
* slow_cold, and its signal is folded onto the same nodes dq1/dq2.
.subckt comparator_core inp inn clk en setp setn vdd vss

* clock gate
xgp1 nclk clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xgp2 nclk en vdd vdd sg13_lv_pmos w=2u l=0.13u
xgn1 nclk clk gatemid vss sg13_lv_nmos w=3u l=0.13u      $ stacked, so wider than the PMOS
xgn2 gatemid en vss vss sg13_lv_nmos w=3u l=0.13u

* PMOS preamp, integrates dq1/dq2 up from vss
xpt ptail nclk vdd vdd sg13_lv_pmos w=3u l=0.13u         $ narrow on purpose: near 0.2 V it lowers the pair's Vov and so raises the gain ahead of the latch
xp1 dq1 inp ptail vdd sg13_lv_pmos w=25u l=0.13u         $ wide for noise at 0.2 V, short for input capacitance; about 1.7 mV pair sigma
xp2 dq2 inn ptail vdd sg13_lv_pmos w=25u l=0.13u
xpr1 dq1 nclk vss vss sg13_lv_nmos w=1u l=0.13u          $ empties dq within the low phase
xpr2 dq2 nclk vss vss sg13_lv_nmos w=1u l=0.13u
xcq1 dq1 vss cap_cmim w=2.3u l=2.3u                      $ 8 fF more to integrate on, for the noise and kT/C of dq
xcq2 dq2 vss cap_cmim w=2.3u l=2.3u

* NMOS preamp, integrates di1/di2 down from vdd
xnt1 ntail clk ntailmid vss sg13_lv_nmos w=3u l=0.13u    $ clk and en in series, so no gate delay
xnt2 ntailmid en vss vss sg13_lv_nmos w=3u l=0.13u
xn1 di1 inp ntail vss sg13_lv_nmos w=14u l=0.35u         $ noise near 0.6 V; area for about 2.5 mV pair sigma
xn2 di2 inn ntail vss sg13_lv_nmos w=14u l=0.35u
xnr1 di1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u           $ precharge within the low phase
xnr2 di2 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xci1 di1 vss cap_cmim w=1.6u l=1.6u                      $ 4 fF, lengthens the NMOS pair's integration for noise near 0.6 V
xci2 di2 vss cap_cmim w=1.6u l=1.6u

* fold
* di1 falls first when inp is high, and then charges dq2, as a lower inn would.
xf1 dq2 di1 vdd vdd sg13_lv_pmos w=4u l=0.2u             $ off below about 0.45 V, where di stays at vdd; wide for the gain into dq near 0.6 V
xf2 dq1 di2 vdd vdd sg13_lv_pmos w=4u l=0.2u

* latch
* lp and ln start at vdd, held by xlh1/xlh2 while dq is low. The side whose dq rises first lets go
* and falls, so lp stays high when inp was above inn. The NMOS pair regenerates while both outputs
* are still high and its gates are well on, which is what keeps it fast at slow_cold.
xlt1 ltail clk ltailmid vss sg13_lv_nmos w=4u l=0.13u
xlt2 ltailmid en vss vss sg13_lv_nmos w=4u l=0.13u
xln1 lp ln ltail vss sg13_lv_nmos w=3u l=0.2u            $ longer than minimum for a latch offset the preamp gain can hide; 0.3 um was 80 ps slower at slow
xln2 ln lp ltail vss sg13_lv_nmos w=3u l=0.2u
xlp1 lp ln vdd vdd sg13_lv_pmos w=2u l=0.13u             $ pulls the winner back up for xdp
xlp2 ln lp vdd vdd sg13_lv_pmos w=2u l=0.13u
xlh1 lp dq1 vdd vdd sg13_lv_pmos w=6u l=0.13u            $ must outpull the latch until dq rises, or the latch decides alone
xlh2 ln dq2 vdd vdd sg13_lv_pmos w=6u l=0.13u
xeq lp clk ln vdd sg13_lv_pmos w=2u l=0.13u             $ shorts lp to ln as clk falls, which turns xdp and xdn off before dq has emptied and the pointer moves

* outputs, low in reset, the winner's rises
* xdp conducts only once lp stands a threshold above ln. A latch that is still balanced when clk
* falls sits near 0.45 V on both sides, where plain inverters would set both bits.
xdp setpb lp ln vss sg13_lv_nmos w=2u l=0.13u            $ wider loads the latch more than it gains
xdn setnb ln lp vss sg13_lv_nmos w=2u l=0.13u
xrp setpb clk vdd vdd sg13_lv_pmos w=2u l=0.13u          $ off while clk is high, so it never fights xdp; setp must be low before the pointer moves
xrn setnb clk vdd vdd sg13_lv_pmos w=2u l=0.13u
xsp setp setpb vdd vdd sg13_lv_pmos w=3u l=0.13u         $ eleven set stacks and their wire, about 15 fF; skewed to rise early
xsn setp setpb vss vss sg13_lv_nmos w=0.8u l=0.13u
xtp setn setnb vdd vdd sg13_lv_pmos w=3u l=0.13u
xtn setn setnb vss vss sg13_lv_nmos w=0.8u l=0.13u
.ends comparator_core
