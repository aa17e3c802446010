drc off
units microns
snap internal
set out build/layout
file mkdir $out

# DEVICE PLACEMENT
# Each MOS is the kit's generator with its gates joined and no vias of its own,
# placed by its origin (the centre of its channel) at x y. The gate strap of an
# NMOS is on top and that of a PMOS below, so that both face the gate channel.
proc mos {name type w l nf x y} {
    set top [expr {[string match *nmos $type] ? 1 : 0}]
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf $nf m 1 conn_gates 1 \
        topc $top botc [expr {1 - $top}] viasrc 0 viadrn 0 viagate 0
    select cell $name
    set def [instance list celldef]
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

proc cap {name x y w} {
    box $x $y $x $y
    magic::gencell sg13g2::cap_cmim $name w $w l $w m 1
    select cell $name
    set bbox [box values]
    move [expr {$x - ([lindex $bbox 0] + [lindex $bbox 2]) / 2.0}]um \
         [expr {$y - ([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}]um
    select clear
}

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# source and drain columns of a generated MOS, counted from the left
proc column {x l nf k} { expr {$x + ($k - $nf / 2.0) * ($l + 0.38)} }

# substrate or well tap strip with its metal
proc tap {kind x1 y1 x2 y2} {
    rect [expr {$kind eq "p" ? "psd" : "nsd"}] $x1 $y1 $x2 $y2
    rect m1 $x1 $y1 $x2 $y2
    rect [expr {$kind eq "p" ? "psc" : "nsc"}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] \
        [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via2 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# ROW BLOCKS
# A block is one row of MOS, NMOS low and PMOS high, each device in its own x span.
# Sources and drains leave the NMOS downward and the PMOS upward, and every gate
# strap faces the channel between them. Each net gets one Metal2 track in each
# channel it needs, in the order given. Nets joined by a slash share one track,
# which serves only where their spans do not overlap. The lowest low track is the
# substrate tap, the highest high track the n-well tap. A {risers ...} entry joins the
# named nets across the channels with Metal3 at that point of the row, so that
# no track runs further than its net needs, and a {tap} entry adds a substrate
# and an n-well tie. A device whose bulk is not a rail sits in a well of its
# own: an isolbox for NMOS, an n-well island for PMOS, each with a tap strip on
# its right that joins the bulk's track.
set pitch 0.7
set gap 0.8
set ring_net vdd
proc row_block {cell devices low middle high} {
    global pitch gap stubs ends riser_x ring_net device_x
    foreach name {ends stubs riser_x} { array unset $name }
    array set tracks {}
    set wells {}
    set runs {}
    load $cell
    set low_rail [lindex $low end]
    set high_rail [lindex $high end]
    set nmos_top 0
    set pmos_bottom 0
    foreach device $devices {
        lassign $device name type w
        if {$name in {tap risers}} continue
        if {[string match *pmos $type]} {
            set pmos_bottom [expr {min($pmos_bottom, -$w - 0.205)}]
        } else {
            set nmos_top [expr {max($nmos_top, $w + 0.205)}]
        }
    }
    set middle_low [expr {$nmos_top + 1.8}]
    set pmos_base [expr {$middle_low + [llength $middle] * $pitch + 1.5 - $pmos_bottom}]

    # devices
    set x 0
    set island ""
    set run_start 0
    lappend devices {end}
    foreach device $devices {
        lassign $device name type w l nf drain gate source bulk
        set pmos [string match *pmos $type]
        if {$bulk eq "" && $name ni {end tap risers}} {
            set bulk [expr {$pmos ? $high_rail : $low_rail}]
        } elseif {$bulk eq ""} {
            set bulk $low_rail
        }
        if {$island ne "" && $bulk ne [lindex $island 0]} {
            lassign $island well_net island_x well_pmos well_top
            set tap_x [expr {$x + 0.3}]
            if {$well_pmos} {
                set bottom [expr {$pmos_base - $well_top}]
                tap n $tap_x $bottom [expr {$tap_x + 0.6}] $pmos_base
                rect nwell [expr {$island_x - 0.6}] [expr {$bottom - 0.5}] [expr {$tap_x + 1.0}] [expr {$pmos_base + 0.5}]
                lappend stubs(high,$well_net) [list [expr {$tap_x + 0.3}] $pmos_base]
            } else {
                tap p $tap_x 0 [expr {$tap_x + 0.6}] $well_top
                lappend stubs(low,$well_net) [list [expr {$tap_x + 0.3}] 0]
                set well [list [expr {$island_x - 0.75}] -0.75 [expr {$tap_x + 1.35}] [expr {$well_top + 0.75}]]
                lappend wells $well
                lappend stubs(low,$ring_net) [list [expr {[lindex $well 0] - 0.525}] 0] \
                    [list [expr {[lindex $well 2] + 0.525}] 0]
            }
            set x [expr {$tap_x + 4.2}]
            set run_start $x
            set island ""
        }
        if {$name eq "end"} break
        if {$name eq "tap"} {
            tap p $x 0 [expr {$x + 0.6}] 2
            tap n $x [expr {$pmos_base - 2}] [expr {$x + 0.6}] $pmos_base
            lappend stubs(low,$low_rail) [list [expr {$x + 0.3}] 1]
            lappend stubs(high,$high_rail) [list [expr {$x + 0.3}] [expr {$pmos_base - 1}]]
            set x [expr {$x + 0.6 + $gap}]
            continue
        }
        if {$name eq "risers"} {
            foreach net [lrange $device 1 end] {
                set riser_x($net) [expr {$x + 0.3}]
                set x [expr {$x + $pitch}]
            }
            set x [expr {$x + $gap}]
            continue
        }
        if {$island eq "" && $bulk ne ($pmos ? $high_rail : $low_rail)} {
            if {$run_start < $x - $gap} { lappend runs [list $run_start [expr {$x - $gap}]] }
            set x [expr {$x + 2.1}]
            set island [list $bulk $x $pmos 0]
        }
        set width [expr {$nf * ($l + 0.38) + 0.3}]
        set cx [expr {$x + $width / 2.0}]
        if {$pmos} {
            set cy [expr {$pmos_base - $w / 2.0}]
            set side high
            set gate_end [expr {$cy - $w / 2.0 - 0.205}]
        } else {
            set cy [expr {$w / 2.0}]
            set side low
            set gate_end [expr {$cy + $w / 2.0 + 0.205}]
        }
        mos $name $type $w $l $nf $cx $cy
        set device_x($name) $cx
        if {$island ne ""} { lset island 3 [expr {max([lindex $island 3], $w + 0.3)}] }
        for {set k 0} {$k <= $nf} {incr k} {
            set net [expr {$k % 2 ? $source : $drain}]
            lappend stubs($side,$net) [list [column $cx $l $nf $k] $cy]
        }
        lappend stubs(middle,$gate) [list $cx $gate_end]
        set x [expr {$x + $width + $gap}]
    }
    if {$run_start < $x} { lappend runs [list $run_start [expr {$x - $gap}]] }

    # tracks and stubs
    foreach {side nets} [list low $low middle $middle high $high] {
        set i 0
        foreach entry $nets {
            switch $side {
                low { set y [expr {-1.8 - $i * $pitch}] }
                middle { set y [expr {$middle_low + $i * $pitch}] }
                high { set y [expr {$pmos_base + 1.8 + $i * $pitch}] }
            }
            incr i
            foreach net [split $entry /] {
                if {![info exists stubs($side,$net)]} continue
                set xs {}
                foreach stub $stubs($side,$net) {
                    lassign $stub sx sy
                    rect m1 [expr {$sx - 0.13}] [expr {min($sy, $y)}] [expr {$sx + 0.13}] [expr {max($sy, $y)}]
                    via1 $sx $y
                    lappend xs $sx
                }
                if {[info exists riser_x($net)]} {
                    lappend xs $riser_x($net)
                    via2 $riser_x($net) $y
                    lappend tracks($net) $y
                }
                rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.4}] [expr {$y - 0.18}] \
                    [expr {[tcl::mathfunc::max {*}$xs] + 0.4}] [expr {$y + 0.18}]
                set ends($side,$net) [list [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs]]
            }
        }
    }

    # rails and wells
    set low_y [expr {-1.8 - ([llength $low] - 1) * $pitch}]
    set high_y [expr {$pmos_base + 1.8 + ([llength $high] - 1) * $pitch}]
    tap p -0.3 [expr {$low_y - 0.25}] $x [expr {$low_y + 0.25}]
    foreach run $runs {
        lassign $run a b
        tap n [expr {$a - 0.3}] [expr {$high_y - 0.25}] [expr {$b + 0.3}] [expr {$high_y + 0.25}]
        rect nwell [expr {$a - 0.6}] [expr {$pmos_base + $pmos_bottom - 0.5}] [expr {$b + 0.6}] [expr {$high_y + 0.6}]
    }
    foreach well $wells { isolbox {*}$well }

    foreach net [array names riser_x] {
        set rx $riser_x($net)
        set ys $tracks($net)
        rect m3 [expr {$rx - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
            [expr {$rx + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
        set ends(riser,$net) [list $rx [tcl::mathfunc::max {*}$ys]]
    }
    return [list $x $low_y $high_y]
}

# ISOLATED P-WELL
# x1 y1 x2 y2 is the inner p-well. The ring and nBuLay follow the kit's isolbox
# generator with a 1.05 um ring. The ring's tap runs up its two sides only, so
# that the wires to the devices inside cross the ring's top and bottom freely.
proc isolbox {x1 y1 x2 y2} {
    rect nwell [expr {$x1 - 1.05}] [expr {$y1 - 1.05}] [expr {$x2 + 1.05}] [expr {$y2 + 1.05}]
    rect dnwell [expr {$x1 - 0.65}] [expr {$y1 - 0.65}] [expr {$x2 + 0.65}] [expr {$y2 + 0.65}]
    box $x1 $y1 $x2 $y2
    erase nwell
    paint pwell
    foreach side [list [expr {$x1 - 0.525}] [expr {$x2 + 0.525}]] {
        rect nsd [expr {$side - 0.285}] [expr {$y1 - 0.2}] [expr {$side + 0.285}] [expr {$y2 + 0.2}]
        rect m1 [expr {$side - 0.15}] [expr {$y1 - 0.2}] [expr {$side + 0.15}] [expr {$y2 + 0.2}]
        rect nsc [expr {$side - 0.13}] [expr {$y1 + 0.2}] [expr {$side + 0.13}] [expr {$y2 - 0.2}]
    }
}

# CHANNEL HALF
# Retimer, delay trim and the two bootstrapped switches of channel A, all on one
# row. Channel B is the same cell mirrored. The trip stage's load xcl is drawn
# in two halves with a tap between them, to keep its PMOS within 20 um of an
# n-well tie.
set channel {
    {xn1 sg13_lv_nmos 4 0.13 1 ckn clkr vss}
    {xp1 sg13_lv_pmos 4 0.13 2 ckn clkr vddc}
    {xn2 sg13_lv_nmos 4 0.13 2 ckp ckn vss}
    {xp2 sg13_lv_pmos 4 0.13 4 ckp ckn vddc}
    {xn3 sg13_lv_nmos 2 0.13 2 track ckn a}
    {xp3 sg13_lv_pmos 2 0.13 2 track ckp a}
    {xn4 sg13_lv_nmos 3 0.13 2 b a vss}
    {tap}
    {xp4 sg13_lv_pmos 4 0.13 3 b a vddc}
    {xn5 sg13_lv_nmos 0.3 0.3 1 c b vss}
    {xp5 sg13_lv_pmos 0.3 0.3 1 c b vddc}
    {xn6 sg13_lv_nmos 0.3 0.13 1 c ckp a}
    {xp6 sg13_lv_pmos 0.3 0.13 1 c ckn a}
    {xn7 sg13_lv_nmos 3 0.2 3 b ckp s}
    {xp7 sg13_lv_pmos 3 0.2 3 b ckn s}
    {xn8 sg13_lv_nmos 3 0.2 3 q s vss}
    {tap}
    {xp8 sg13_lv_pmos 3.6 0.2 5 q s vddc}
    {xn9 sg13_lv_nmos 0.3 0.3 1 t q vss}
    {xp9 sg13_lv_pmos 0.3 0.3 1 t q vddc}
    {xn10 sg13_lv_nmos 0.3 0.13 1 t ckn s}
    {xp10 sg13_lv_pmos 0.3 0.13 1 t ckp s}
    {xn11 sg13_lv_nmos 3 0.13 2 xr q vss}
    {xp11 sg13_lv_pmos 4 0.13 3 xr q vddc}
    {risers ckn ckp track a b c s q t}

    {xpre sg13_lv_pmos 2 0.13 1 n xr vddc}
    {xsw sg13_lv_nmos 4 0.13 3 n xr m}
    {risers xr}
    {tap}
    {xst sg13_lv_nmos 2 1 20 m vbn vss}
    {tap}
    {xcn sg13_lv_nmos 2 1 6 o1 n vss}
    {xcl sg13_lv_pmos 2 1 12 l vbp vddc}
    {tap}
    {xcl2 sg13_lv_pmos 2 1 12 l vbp vddc}
    {xce sg13_lv_pmos 4 0.4 3 o1 q l}
    {tap}
    {trim_xn2 sg13_lv_nmos 4 0.2 3 o2 o1 vss}
    {trim_xp2 sg13_lv_pmos 2.4 0.2 1 o2 o1 vddc}
    {trim_xn3 sg13_lv_nmos 4 0.13 2 o3 o2 vss}
    {trim_xp3 sg13_lv_pmos 4 0.13 4 o3 o2 vddc}
    {trim_xn4 sg13_lv_nmos 4 0.13 4 phi o3 vss}
    {trim_xp4 sg13_lv_pmos 4 0.13 8 phi o3 vddc}
    {risers n o1 o2 o3 phi}
    {risers vss}
}
foreach side {p n} other {n p} {
    lappend channel {tap} \
        [list xhn_$side sg13_lv_nmos 4 0.13 2 hold_$side phi vss] \
        [list xhp_$side sg13_lv_pmos 4 0.13 4 hold_$side phi vddc] \
        [list xdn_$side sg13_lv_nmos 0.5 0.13 1 late_$side hold_$side vss] \
        [list xdp_$side sg13_lv_pmos 1 0.13 1 late_$side hold_$side vddc] \
        [list xwn1_$side sg13_lv_nmos 4 0.13 1 bhold_$side phi bmid_$side] \
        [list xwn2_$side sg13_lv_nmos 4 0.13 1 bmid_$side late_$side vss] \
        {tap} \
        [list xwp1_$side sg13_lv_pmos 4 0.13 1 bhold_$side phi vddc] \
        [list xwp2_$side sg13_lv_pmos 4 0.13 1 bhold_$side late_$side vddc] \
        [list risers late_$side] \
        [list x1_$side sg13_lv_nmos 4 0.13 3 cb_$side bhold_$side vss] \
        [list xoff_$side sg13_lv_pmos 4 0.13 1 gp_$side phi vddc] \
        [list xon_$side sg13_lv_nmos 1 0.13 1 gp_$side phi cb_$side] \
        [list xp_$side sg13_lv_nmos 4 0.13 4 pd_$side hold_$side vss] \
        [list risers hold_$side bhold_$side] \
        [list xch_$side sg13_lv_pmos 4 0.13 1 ct_$side g_$side vdd ct_$side] \
        [list xtop_$side sg13_lv_pmos 4 0.13 2 g_$side gp_$side ct_$side ct_$side] \
        {tap} \
        [list xsd1_$side sg13_lv_nmos 5 0.13 1 cb_$side cb_$side cb_$side cb_$side] \
        [list xs_$side sg13_lv_nmos 5 0.13 4 top$side g_$side vin$side cb_$side] \
        [list xsd2_$side sg13_lv_nmos 5 0.13 1 cb_$side cb_$side cb_$side cb_$side] \
        [list xin_$side sg13_lv_nmos 3 0.13 2 vin$side g_$side cb_$side cb_$side] \
        [list xk_$side sg13_lv_nmos 1 0.13 1 gp_$side g_$side cb_$side cb_$side] \
        [list xx_$side sg13_lv_nmos 5 0.13 4 top$side vss vin$other] \
        [list xcd1_$side sg13_lv_nmos 8 0.13 1 pd_$side pd_$side pd_$side pd_$side] \
        [list xc_$side sg13_lv_nmos 8 0.13 3 g_$side vddc pd_$side pd_$side] \
        [list xcd2_$side sg13_lv_nmos 8 0.13 1 pd_$side pd_$side pd_$side pd_$side] \
        {tap} \
        [list risers cb_$side gp_$side pd_$side g_$side ct_$side]
}
lappend channel {risers vdd vddc}

# The switches' top plate and input leave on the first tracks, so that their
# stubs run side by side for under 2 um. Deeper, they coupled 15 to 19 fF from
# input to top plate, which moved the held sample during a conversion.
set low {topp/topn vinp vinn ckn ckp track a b c s q t xr n m o1 o2 o3 phi}
set middle {clkr ckn ckp a b s q xr vbn n vbp o1 o2 o3 vss phi}
set high {ckn ckp track a b c s q t xr n l o1 o2 o3 phi}
# phi_late is driven by the switch's smallest inverter, and hold and bottom_hold
# rise with it at the sampling edge. An empty track on each side of it keeps
# their coupling from kicking it past the rails.
foreach side {p n} {
    lappend low hold_$side spare late_$side spare bhold_$side bmid_$side cb_$side gp_$side \
        pd_$side g_$side
    lappend middle hold_$side spare late_$side spare bhold_$side g_$side gp_$side cb_$side pd_$side
    lappend high hold_$side spare late_$side spare bhold_$side gp_$side ct_$side g_$side
}
lappend low vdd vss
lappend middle vddc
lappend high vdd vddc
set extent [row_block channel $channel $low $middle $high]

# CAPACITORS
# A trim unit is drawn by hand, because the generator will not go below a 2 um
# MIM: 1.15 um of MIM with one Vmim, its own Metal5 plate under 0.6 um of margin,
# and its top on the TopMetal1 sheet of the bank.
proc unit {x y} {
    rect m5 [expr {$x - 1.18}] [expr {$y - 1.18}] [expr {$x + 1.18}] [expr {$y + 1.18}]
    rect mimcc [expr {$x - 0.575}] [expr {$y - 0.575}] [expr {$x + 0.575}] [expr {$y + 0.575}]
}

# Metal2 point of a channel up to Metal4, and a riser carried up to a Metal4 wire
proc stack {x y layers} {
    foreach layer $layers {
        set lower [lindex {m1 m1 m2 m3 m4 m5} [string index $layer end]]
        set upper [lindex {m1 m2 m3 m4 m5 m6} [string index $layer end]]
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect $layer [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}
# a block of cuts between two metals, both drawn over it
proc vias {layer x1 y1 x2 y2} {
    set index [string index $layer end]
    rect m$index $x1 $y1 $x2 $y2
    rect m[expr {$index + 1}] $x1 $y1 $x2 $y2
    rect $layer [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}
proc riser_to {net x y} {
    global ends
    lassign $ends(riser,$net) rx ry
    rect m3 [expr {$rx - 0.15}] $ry [expr {$rx + 0.15}] $y
    stack $rx $y via3
    rect m4 [expr {min($rx, $x) - 0.15}] [expr {$y - 0.15}] [expr {max($rx, $x) + 0.15}] [expr {$y + 0.15}]
}

# TRIM BANK
# Rows 0 to 3 are bit 5, rows 4 and 5 bit 4, row 6 bit 3, and row 7 holds bits 2,
# 1 and 0 from the left. The lower plates of all units are one Metal5 sheet, the
# trim node n. Each unit's upper plate has a TopMetal1 pad of its own, which
# drops through a hole in the sheet to its own 0.3 um switch right below, so the
# node that the switch opens carries almost nothing but the unit. A TopMetal1
# grid on n runs between the pads: without it a pad couples 0.3 fF to its
# neighbour, and the weight of a bank then depends on the state of the banks
# around it. A gate line per bit and a substrate tap line run along every row,
# and dummy switches close each row.
lassign $extent right low_y high_y
set step 6.6
set row_step 8.6
set bank_x [expr {$riser_x(n) - 5 * $step - 3.9}]
set bank_y [expr {$high_y + 10}]
rect m5 [expr {$bank_x - $step / 2 - 1.4}] [expr {$bank_y - 5.3 - 1.4}] \
    [expr {$bank_x + 7.5 * $step + 1.4}] [expr {$bank_y + 7 * $row_step + 3.3 + 1.4}]
for {set k -1} {$k < 8} {incr k} {
    set gx [expr {$bank_x + $k * $step + $step / 2}]
    set gy [expr {$bank_y + $k * $row_step + 3.3}]
    rect m6 [expr {$gx - 0.82}] [expr {$bank_y - 5.3 - 0.82}] [expr {$gx + 0.82}] [expr {$bank_y + 7 * $row_step + 4.12}]
    rect m6 [expr {$bank_x - $step / 2 - 0.82}] [expr {$gy - 0.82}] [expr {$bank_x + 7.5 * $step + 0.82}] [expr {$gy + 0.82}]
    for {set j -1} {$j < 8} {incr j} {
        set vx [expr {$bank_x + $j * $step + $step / 2}]
        rect via5 [expr {$vx - 0.31}] [expr {$gy - 0.31}] [expr {$vx + 0.31}] [expr {$gy + 0.31}]
    }
}
set columns {t2 t2 t2 t2 t1 t1 t0 dummy}
for {set row 0} {$row < 8} {incr row} {
    set uy [expr {$bank_y + $row * $row_step}]
    set bits [expr {$row < 4 ? [lrepeat 8 t5] : $row < 6 ? [lrepeat 8 t4] : $row < 7 ? [lrepeat 8 t3] : $columns}]
    tap p [expr {$bank_x - $step - 2}] [expr {$uy - 2.75}] [expr {$bank_x + 8 * $step + 2}] [expr {$uy - 2.45}]
    set segments {}
    foreach column {-1 0 1 2 3 4 5 6 7 8} {
        set ux [expr {$bank_x + $column * $step}]
        set bit [expr {$column < 0 || $column > 7 ? "dummy" : [lindex $bits $column]}]
        set sx [expr {$ux + 0.955}]
        set sy [expr {$uy - 1.2}]
        mos xu${row}_$column sg13_lv_nmos 0.3 0.13 1 $sx $sy
        rect m1 [expr {$sx + 0.125}] [expr {$sy - 0.1}] [expr {$sx + 0.385}] [expr {$uy - 2.6}]
        if {$bit eq "dummy"} {
            rect m1 [expr {$sx - 0.385}] [expr {$sy - 0.1}] [expr {$sx - 0.125}] [expr {$uy - 2.6}]
            rect m1 [expr {$sx + 0.125}] [expr {$sy - 0.1}] [expr {$sx + 0.385}] [expr {$sy + 0.355}]
            continue
        }

        # MIM on the sheet, its own upper plate down to the switch's drain
        rect mimcc [expr {$ux - 0.575}] [expr {$uy - 0.575}] [expr {$ux + 0.575}] [expr {$uy + 0.575}]
        rect m6 [expr {$ux - 0.82}] [expr {$uy - 2.82}] [expr {$ux + 0.82}] [expr {$uy + 0.82}]
        box [expr {$ux - 0.8}] [expr {$uy - 2.75}] [expr {$ux + 1.25}] [expr {$uy - 1.25}]
        erase m5
        rect m5 [expr {$ux - 0.5}] [expr {$uy - 2.45}] [expr {$ux + 0.95}] [expr {$uy - 1.55}]
        rect via5 [expr {$ux - 0.31}] [expr {$uy - 2.31}] [expr {$ux + 0.31}] [expr {$uy - 1.69}]
        stack [expr {$ux + 0.6}] [expr {$uy - 2.0}] {via1 via2 via3 via4}
        rect m1 [expr {$sx - 0.385}] [expr {$sy - 0.1}] [expr {$sx - 0.125}] [expr {$uy - 2.0}]
        rect m1 [expr {$sx - 0.255}] [expr {$sy + 0.195}] [expr {$sx + 0.255}] [expr {$uy - 0.6}]
        dict lappend segments $bit $sx
    }
    foreach {bit xs} $segments {
        set a [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        rect m1 $a [expr {$uy - 0.75}] $b [expr {$uy - 0.45}]
        set bank_end($bit,$row) [list $b [expr {$uy - 0.6}]]
    }
}

# gate lines of one bit joined at their right ends, substrate lines at the left
foreach {bit rows} {t5 {0 1 2 3} t4 {4 5}} {
    set ys {}
    foreach row $rows {
        lassign $bank_end($bit,$row) x y
        stack $x $y via1
        lappend ys $y
    }
    rect m2 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.2}] [tcl::mathfunc::max {*}$ys]
}
set strap_x [expr {$bank_x - $step - 1.7}]
for {set row 0} {$row < 8} {incr row} {
    stack $strap_x [expr {$bank_y + $row * $row_step - 2.6}] via1
}
rect m2 [expr {$strap_x - 0.2}] [expr {$bank_y - 4.0}] [expr {$strap_x + 0.2}] [expr {$bank_y + 7 * $row_step - 2.6}]
stack $strap_x [expr {$bank_y - 4.0}] {via2 via3}
riser_to vss $strap_x [expr {$bank_y - 4.0}]

# the sheet down to the n riser
# The discharge current crosses this path between the capacitors and the trip
# stage's gate, which then trips early by R times the switched capacitance, so
# the path is wide: Metal4 under the sheet with a via row, a 2 um Metal3 riser,
# and Metal4 along the riser inside the row.
set pad_y [expr {$bank_y + 3 * $row_step + 2.5}]
stack [expr {$bank_x - 2.5}] $pad_y via4
riser_to n [expr {$bank_x - 2.5}] $pad_y
set x $riser_x(n)
rect m4 [expr {$bank_x - 2.7}] [expr {$pad_y - 1}] [expr {$x + 1}] [expr {$pad_y + 1}]
rect via4 [expr {$bank_x - 2.2}] [expr {$pad_y - 0.8}] [expr {$x - 2}] [expr {$pad_y + 0.8}]
rect m3 [expr {$x - 1}] 53.6 [expr {$x + 1}] [expr {$pad_y + 1}]
vias via3 [expr {$x - 1}] [expr {$pad_y - 1}] [expr {$x + 1}] [expr {$pad_y + 1}]
lassign $ends(low,n) - low_n
rect m4 [expr {$x - 1.2}] [expr {$low_n - 0.2}] [expr {$x + 0.5}] 55
vias via3 [expr {$x - 0.9}] 53.7 [expr {$x + 0.4}] 54.9
for {set y $low_n} {$y < 53} {set y [expr {$y + 6}]} {
    stack $x $y via3
}

# boot capacitors: bottom plate out on the left, top plate down to a TopVia1 pad
foreach side {p n} offset {-3 3} depth {3 4.4} {
    set cap_x [expr {$riser_x(cb_$side) - 16}]
    set cap_y [expr {$bank_y + 10}]
    cap xcb_$side $cap_x $cap_y 22
    set tab_y [expr {$cap_y + $offset}]
    rect m5 [expr {$cap_x - 13.6}] [expr {$tab_y - 0.5}] [expr {$cap_x - 11}] [expr {$tab_y + 0.5}]
    stack [expr {$cap_x - 13.2}] $tab_y via4
    riser_to cb_$side [expr {$cap_x - 13.2}] $tab_y
    set pad_y [expr {$cap_y - 11.6 - $depth}]
    rect m6 [expr {$cap_x - 1}] [expr {$pad_y - 1}] [expr {$cap_x + 1}] [expr {$cap_y - 10}]
    rect m5 [expr {$cap_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$pad_y + 0.5}]
    rect via5 [expr {$cap_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$cap_x + 0.31}] [expr {$pad_y + 0.31}]
    stack $cap_x $pad_y via4
    riser_to ct_$side $cap_x $pad_y
}

# FEEDS
# Every shared net enters the channel at the mirror axis, x = -half_gap here, on
# straps of its own, so that channel A's wiring is exactly channel B's, resistance
# included. The inputs run below the row, where no clock or edge net lies, with
# the vss strap between them and the row. At the axis they cross the clock
# buffer's and bias risers over a Metal4 vss shield.
set half_gap 14
set axis [expr {-$half_gap}]
set vss_low -36
set vss_y -33
set vddc_y 66.8
set vss_spine {-6.5 -2.5}
lassign $vss_spine spine_left spine_right

# inputs: Metal5 from the axis, Metal4 beside it, a Metal3 riser to each switch's track
set input_x {}
foreach side {p n} y1 {-44 -52} y2 {-37 -45} {
    set net vin$side
    lassign $ends(low,$net) - y
    set x [expr {($device_x(xs_$side) + $device_x(xin_$side)) / 2.0}]
    lappend input_x $x
    set input_y($net) [expr {($y1 + $y2) / 2.0}]
    rect m5 $axis $y1 [expr {$x + 1.5}] $y2
    rect m4 [expr {$spine_right + 1}] $y1 [expr {$x + 1.5}] $y2
    vias via4 [expr {$spine_right + 1}] $y1 [expr {$spine_right + 4}] $y2
    vias via4 [expr {$x - 6}] $y1 [expr {$x - 2}] $y2
    rect m3 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] [expr {$y + 0.18}]
    vias via3 [expr {$x - 1.5}] $y1 [expr {$x + 1.5}] $y2
    rect via2 [expr {$x - 1.4}] [expr {$y - 0.13}] [expr {$x + 1.4}] [expr {$y + 0.13}]
}

# vss: Metal2 under the whole row, Metal3 beside the input risers, a spine up the
# axis to the decoupling, and the shield
rect m2 $axis $vss_low $right $low_y
set x $spine_left
foreach riser [concat $input_x $right] {
    set end [expr {$riser == $right ? $right : $riser - 2.2}]
    rect m3 $x $vss_low $end [expr {$low_y - 0.4}]
    rect via2 [expr {$x + 0.5}] [expr {$vss_y - 0.4}] [expr {$end - 0.5}] [expr {$vss_y + 0.4}]
    set x [expr {$riser + 2.2}]
}
rect m4 $axis -53 $spine_right -36.5
vias via3 $spine_left -53 $spine_right -36.5

# vddc: Metal2 and Metal4 along the top of the row, joined where no riser stands
set vddc_top 68.4
rect m2 $axis $high_y $right $vddc_top
rect m4 $axis [expr {$high_y + 0.2}] $right $vddc_top
set tall {}
set islands {}
foreach net {n vss cb_p ct_p cb_n ct_n vdd} {
    lappend tall $riser_x($net)
}
set x1 2
foreach x [lsort -real $tall] {
    set x2 [expr {$x - 2.5}]
    if {$x2 - $x1 > 5} { lappend islands $x1 $x2 }
    set x1 [expr {$x + 2.5}]
}
foreach {x1 x2} $islands {
    rect m3 $x1 65.5 $x2 68.2
    rect via2 [expr {$x1 + 0.1}] 65.7 [expr {$x2 - 0.1}] 66.4
    rect via3 [expr {$x1 + 0.1}] 67.3 [expr {$x2 - 0.1}] 68.0
}

# DECOUPLING
# Four 30 um MIMs, the kit's largest, under one Metal5 sheet on vss and one
# TopMetal1 sheet on vddc. The sheet's TopVia1 row lands on the vddc strap right
# below, and its Metal5 reaches the vss spine at the axis.
set decap_x 45
set decap_y 104.5
set pitch_cap 32.5
foreach dx {-1 1} {
    foreach dy {-1 1} {
        cap xdc[expr {$dx > 0}][expr {$dy > 0}] [expr {$decap_x + $dx * $pitch_cap / 2}] \
            [expr {$decap_y + $dy * $pitch_cap / 2}] 30
    }
}
set plate [expr {$pitch_cap / 2 + 15.6}]
rect m5 [expr {$decap_x - $plate}] [expr {$decap_y - $plate}] [expr {$decap_x + $plate}] [expr {$decap_y + $plate}]
rect m6 [expr {$decap_x - $plate + 1}] [expr {$decap_y - $plate + 1}] [expr {$decap_x + $plate - 1}] [expr {$decap_y + $plate - 1}]
rect m6 19.5 69 70.5 [expr {$decap_y - $plate + 2}]
rect m5 20 68.9 70 71.3
rect via5 20.3 70.49 69.7 71.11
rect m4 20 $high_y 70 71.3
rect via4 20.3 69.1 69.7 69.8
rect m5 $spine_left [expr {$decap_y - 3}] [expr {$decap_x - $plate + 0.5}] [expr {$decap_y + 3}]
vias via3 $spine_left [expr {$decap_y - 3}] $spine_right $decap_y
vias via4 $spine_left $decap_y $spine_right [expr {$decap_y + 3}]
rect m3 $spine_left $vss_low $spine_right $decap_y

# vdd: the switches' riser widened from just above the row, then Metal4 and
# Metal5 along the top to the axis
set vdd_top [expr {$high_y + 85}]
lassign $ends(riser,vdd) x y
rect m3 [expr {$x - 0.15}] $y [expr {$x + 0.15}] 70
rect m3 [expr {$x - 0.15}] 70 [expr {$x + 1.85}] [expr {$vdd_top + 2}]
rect m4 $axis [expr {$vdd_top - 2}] [expr {$x + 1.85}] [expr {$vdd_top + 2}]
vias via3 [expr {$x - 0.15}] [expr {$vdd_top - 2}] [expr {$x + 1.85}] [expr {$vdd_top + 2}]
foreach x1 [list $axis [expr {$x - 10}]] {
    vias via4 $x1 [expr {$vdd_top - 2}] [expr {$x1 + 8}] [expr {$vdd_top + 2}]
}
rect m5 $axis [expr {$vdd_top - 2}] [expr {$x + 1.85}] [expr {$vdd_top + 2}]

array set channel_end [array get ends]

# CLOCK BUFFER AND TRIM BIAS
# The bias resistor stands upright to the right of the risers, and both bias
# capacitors lie beyond it.
set centre {
    {xn1 sg13_lv_nmos 2 0.13 2 c1 clk_in vss}
    {xp1 sg13_lv_pmos 4 0.13 2 c1 clk_in vddc}
    {xn2 sg13_lv_nmos 5 0.13 2 clkr c1 vss}
    {xp2 sg13_lv_pmos 4 0.13 5 clkr c1 vddc}
    {xn3 sg13_lv_nmos 2.5 0.13 2 clkb c1 vss}
    {xp3 sg13_lv_pmos 5 0.13 2 clkb c1 vddc}
    {tap}
    {xnd sg13_lv_nmos 2 1 1 vbn vbn vss}
    {xnm sg13_lv_nmos 2 1 1 vbp vbn vss}
    {xpd sg13_lv_pmos 2 1 1 vbp vbp vddc}
}
lappend centre {risers clkr c1 clkb vbn vbp vss vddc}
set centre_extent [row_block centre $centre {c1 clkr clkb vbn vbp vss} {clk_in c1 vbn vbp vss} \
    {c1 clkr clkb vbp vddc}]
lassign $centre_extent right low_y high_y

# bias resistor: vddc at its lower end, vbn at its upper end
set resistor_x [expr {$right + 3}]
set resistor_length 35
set resistor_end [expr {$resistor_length / 2.0 + 0.24}]
set resistor_y [expr {$high_y + 40}]
box 0 0 0 0
magic::gencell sg13g2::rppd xr w 0.5 l $resistor_length m 1 guard 0 bar 0
select cell xr
set def [instance list celldef]
delete
getcell $def child 0 0 parent $resistor_x $resistor_y
identify xr
select clear
stack $resistor_x [expr {$resistor_y + $resistor_end}] {via2 via3}
riser_to vbn $resistor_x [expr {$resistor_y + $resistor_end}]
stack $resistor_x [expr {$resistor_y - $resistor_end}] {via2 via3}
riser_to vddc $resistor_x [expr {$resistor_y - $resistor_end}]

# 1 pF on vbn and 25 fF from vbp to vddc, top plates first
foreach {name size top bottom offset} {xcn 26 vbn vss 8 xcp 4 vbp vddc 30} {
    set cap_x [expr {$resistor_x + 6 + $size / 2.0}]
    set cap_y [expr {$resistor_y + $offset}]
    cap $name $cap_x $cap_y $size
    set edge [expr {$cap_x - $size / 2.0 - 0.6}]
    rect m5 [expr {$edge - 1.2}] [expr {$cap_y - 0.5}] $edge [expr {$cap_y + 0.5}]
    stack [expr {$edge - 0.8}] $cap_y via4
    riser_to $bottom [expr {$edge - 0.8}] $cap_y
    set pad_y [expr {$cap_y - $size / 2.0 - 3.5}]
    rect m6 [expr {$cap_x - 1}] [expr {$pad_y - 1}] [expr {$cap_x + 1}] [expr {$cap_y - $size / 2.0 + 1.5}]
    rect m5 [expr {$cap_x - 0.5}] [expr {$pad_y - 0.5}] [expr {$cap_x + 0.5}] [expr {$pad_y + 0.5}]
    rect via5 [expr {$cap_x - 0.31}] [expr {$pad_y - 0.31}] [expr {$cap_x + 0.31}] [expr {$pad_y + 0.31}]
    stack $cap_x $pad_y via4
    riser_to $top $cap_x $pad_y
}

# TOP LEVEL
# Channel B is the channel cell as drawn, channel A its mirror image about x = 0.
# The clock buffer and bias sit below, with the clock buffer's output riser on
# the axis, so that clkr splits there into two equal wires. The space between
# them and the row is left to the channels' input and vss straps.
array set centre_end [array get ends]
load sampling_core
box 0 0 0 0
getcell channel child 0 0 parent $half_gap 0
identify channel_b
getcell channel h child 0 0 parent [expr {-$half_gap}] 0
identify channel_a
select clear

lassign $extent channel_right channel_low channel_high
lassign $centre_end(riser,clkr) clock_x clock_y
set centre_x [expr {-$clock_x}]
set centre_y [expr {$channel_low - 31 - ([lindex $centre_extent 2] + 75)}]
box 0 0 0 0
getcell centre child 0 0 parent $centre_x $centre_y
identify centre
select clear

# A track end of each channel, led out to Metal4 a little toward the axis
proc channel_point {side net} {
    global channel_end half_gap
    lassign $channel_end($side,$net) x y
    set a [expr {-$half_gap - $x}]
    set b [expr {$half_gap + $x}]
    rect m2 [expr {$a - 0.18}] [expr {$y - 0.18}] [expr {$a + 1.0}] [expr {$y + 0.18}]
    rect m2 [expr {$b - 1.0}] [expr {$y - 0.18}] [expr {$b + 0.18}] [expr {$y + 0.18}]
    return [list $a $b $y]
}
proc link {side net} {
    lassign [channel_point $side $net] a b y
    stack [expr {$a + 0.8}] $y {via2 via3}
    stack [expr {$b - 0.8}] $y {via2 via3}
    rect m4 [expr {$a + 0.6}] [expr {$y - 0.15}] [expr {$b - 0.6}] [expr {$y + 0.15}]
    return $y
}
# A riser of the centre up to y, stepped onto the axis at the height jog if one is given
proc from_centre {net y vias {jog ""}} {
    global centre_end centre_x centre_y
    lassign $centre_end(riser,$net) x top
    set x [expr {$centre_x + $x}]
    set start [expr {$centre_y + $top}]
    if {$jog ne ""} {
        rect m3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $jog
        rect m3 -0.15 [expr {$jog - 0.15}] [expr {$x + 0.15}] [expr {$jog + 0.15}]
        set x 0
        set start $jog
    }
    rect m3 [expr {$x - 0.15}] $start [expr {$x + 0.15}] $y
    stack $x $y $vias
}
proc port {name x y layer} {
    rect $layer [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    box $x $y $x $y
    label $name FreeSans 0.2 0 0 0 c $layer
}

# shared nets
# The bias lines step onto the axis above the clock's riser, so that both
# channels' halves of them start at x = 0 too.
from_centre clkr [link middle clkr] via3
from_centre vbn [link middle vbn] via3 12.5
from_centre vbp [link middle vbp] via3 16.3
from_centre vss $vss_y via2
from_centre vddc $vddc_y {via2 via3}

# PORTS
set ports {track_a a low track track_b b low track phia a middle phi phib b middle phi
    topap a low topp topan a low topn topbp b low topp topbn b low topn}
foreach {name half side net} $ports {
    lassign [channel_point $side $net] a b y
    port $name [set $half] $y m2
}
foreach {bit row} {0 7 1 7 2 7 3 6 4 4 5 0} {
    lassign $bank_end(t$bit,$row) x y
    port ta$bit [expr {-$half_gap - $x + 0.15}] $y m1
    port tb$bit [expr {$half_gap + $x - 0.15}] $y m1
}
lassign $centre_end(low,clkb) x y
port clkb [expr {$centre_x + $x}] [expr {$centre_y + $y}] m2
lassign $centre_end(middle,clk_in) x y
set y [expr {$centre_y + $y}]
rect m2 [expr {$centre_x + $x}] [expr {$y - 0.18}] 0.15 [expr {$y + 0.18}]
port clk_in 0 $y m2
foreach net {vinp vinn} {
    port $net 0 $input_y($net) m5
}
port vss 0 $vss_y m2
port vddc 0 $vddc_y m4
port vdd 0 $vdd_top m4

select top cell
gds write $out/sampling_core_magic.gds
quit -noprompt
