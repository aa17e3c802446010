Comparator and bit latches of one channel in its capacitor DAC load
.include circuit/channel.sp
.param drop=0 differential=1
.param cm={vcm-drop}

* SUPPLIES
* The comparator has a source of its own, so that its supply current is measured alone.
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}

* REFERENCE
* Bond wire and the channel's decoupling, as in the macro
vrefsource refsource 0 {vref}
rref refsource refwire 5
lref refwire vref 1n
xdecap0 vref 0 cap_cmim w=65u l=65u
xdecap1 vref 0 cap_cmim w=65u l=65u
xdecap2 vref 0 cap_cmim w=65u l=65u
xdecap3 vref 0 cap_cmim w=65u l=65u
xdecap4 vref 0 cap_cmim w=65u l=65u
xdecap5 vref 0 cap_cmim w=65u l=65u

* CLOCK
* 400 MHz from 50 ohm through a buffer like the core's. The source rises at 0.25 ns and falls at
* 1.5 ns, and every run below makes one decision on that edge.
vclk clocksource 0 pulse(0 {vdd} 0.25n 50p 50p 1.2n 2.5n)
rclk clocksource clockin 50
xcbn1 clockmid clockin 0 0 sg13_lv_nmos w=4u l=0.13u
xcbp1 clockmid clockin vdd vdd sg13_lv_pmos w=8u l=0.13u
xcbn2 clk clockmid 0 0 sg13_lv_nmos w=5u l=0.13u
xcbp2 clk clockmid vdd vdd sg13_lv_pmos w=10u l=0.13u
xwclk clk 0 cparasitic c=20f

* CONTROLS
* Power-up with clr high, then en and sel1 rise while clk is still low
vclr clrsource 0 pwl(0 {vdd} 0.05n {vdd} 0.1n 0)
ven ensource 0 pwl(0 0 0.05n 0 0.1n {vdd})
vsel1 sel1source 0 pwl(0 0 0.05n 0 0.1n {vdd})
vseloff seloffsource 0 0
xbclr clrsource clr vdd 0 logic_buffer
xben ensource en vdd 0 logic_buffer
xbsel1 sel1source sel1 vdd 0 logic_buffer
xbseloff seloffsource seloff vdd 0 logic_buffer

* INPUTS
* The top plates are held through the sampling switch's 60 ohm, so kickback and DAC steps show.
vinp sourcep 0 {cm+differential*1m/2}
vinn sourcen 0 {cm-differential*1m/2}
rinp sourcep inp 60
rinn sourcen inn 60

* CHANNEL
xch inp inn clk en clr sel1 seloff seloff seloff seloff seloff seloff seloff seloff seloff
+ dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dp9 dp10 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 vref vddc 0 channel
xwp10 dp10 0 cparasitic c=3f
xwn10 dn10 0 cparasitic c=3f

.control
* Results are kept in variables, because each tran starts a new plot and the vectors of the
* last one go out of reach.
set worst = 0
set worstcm = 0

* RESOLVE
* One decision a run, on bit 1, the heaviest load. A decision that has not reached the bit
* latch when clk falls, that comes on the wrong side, or that the latch does not hold, reads 99 ns.
foreach drop 0.4 0.35 0.3 0.25 0.2 0.15 0.1 0.08 0.06 0.05 0.04 0
  foreach polarity 1 -1
    alterparam drop=$drop
    alterparam differential=$polarity
    reset
    tran 20p 1.8n
    let half = v(vdd)[0]/2
    if $polarity gt 0
      let wanted = v(dp1)
      let other = v(dn1)
    else
      let wanted = v(dn1)
      let other = v(dp1)
    end
    meas tran rising when v(clk)=$&half rise=1 > /dev/null
    meas tran falling when v(clk)=$&half fall=1 > /dev/null
    let bit = wanted + 4*half*(time gt falling)
    meas tran settime when bit=$&half rise=1 > /dev/null
    meas tran held find wanted at=1.75n > /dev/null
    meas tran stray find other at=1.75n > /dev/null
    let resolve = 99
    if settime lt falling
      if held gt half
        if stray lt half
          let resolve = 1e9*(settime - rising)
        end
      end
    end
    if resolve gt $worst
      set worst = "$&resolve"
      let commonmode = (v(inp)[0] + v(inn)[0])/2
      set worstcm = "$&commonmode"
    end
  end
end

* POWER
* One decision in a whole clock period at the top of the common-mode range
alterparam drop=0
alterparam differential=1
reset
tran 20p 2.7n
meas tran charge integ i(vddc) from=0.2n to=2.7n > /dev/null
let microwatts = -1e6*charge*v(vdd)[0]/2.5n
set power = "$&microwatts"

* OFFSET
* Bisection on the first decision, 9 steps from +-40 mV, at the top and the bottom of the
* common-mode range. Mismatch is kept across alterparam and reset. An offset beyond the
* range reads 999 mV.
foreach drop 0 0.4
  alterparam drop=$drop
  set lowest = -40
  set highest = 40
  repeat 9
    let middle = ($lowest + $highest)/2
    set middle = "$&middle"
    alterparam differential=$middle
    reset
    tran 20p 1.55n
    meas tran decided find v(dp1) at=1.5n > /dev/null
    if decided gt v(vdd)[0]/2
      set highest = $middle
    else
      set lowest = $middle
    end
  end
  let found = ($lowest + $highest)/2
  if abs(found) gt 39.8
    let found = 999
  end
  if $drop eq 0
    set offsettop = "$&found"
  else
    set offsetbottom = "$&found"
  end
end

* FIGURES
echo "resolve_ns = $worst"
echo "resolve_cm_v = $worstcm"
echo "offset_mv = $offsettop"
echo "offset_low_mv = $offsetbottom"
echo "power_uw = $power"
.endc
.end
