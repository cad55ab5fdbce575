# integrator_core: kit devices in three rows under C1, straight wires in the channels between them
#
# Every device terminal drops a vertical metal2 stub into the channel beside its row: sources and bulk go down,
# drains and gates go up. A net's stubs meet on a metal3 track in that channel, and one metal4 trunk near the
# middle of its stubs joins its tracks across channels. Tracks that do not overlap share a line of the channel.
# VSS is a metal3 ring and VDD a metal4 ring outside it; their trunks end on the rings' lower sides.

# a Tcl error stops the build, so no partial GDS is taken for the block
if {[catch {
    set gds_file build/gds/integrator_core.gds
    file mkdir [file dirname $gds_file]

    load integrator_core
    units internal
    snap internal

    # geometry helpers, in microns on the 5 nm grid

    proc u {x} { return [expr {int(round($x * 200.0))}] }

    proc rect {layer x0 y0 x1 y1} {
        if {$x0 > $x1} { lassign [list $x1 $x0] x0 x1 }
        if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
        box values [u $x0] [u $y0] [u $x1] [u $y1]
        paint $layer
    }

    proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

    proc via1 {x y} {
        set x [on_grid $x]
        set y [on_grid $y]
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }

    proc via2 {x y} {
        set x [on_grid $x]
        set y [on_grid $y]
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
        rect m2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    proc via3 {x y} {
        set x [on_grid $x]
        set y [on_grid $y]
        rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
        rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }

    proc vwire {layer x y0 y1 w} { rect $layer [expr {$x - $w / 2.0}] $y0 [expr {$x + $w / 2.0}] $y1 }
    proc hwire {layer y x0 x1 w} { rect $layer $x0 [expr {$y - $w / 2.0}] $x1 [expr {$y + $w / 2.0}] }

    # pitches and widths
    set track_pitch 0.7
    set track_w 0.4
    set stub_w 0.26
    set trunk_w 0.4
    set edge 1.6
    set dev_gap 1.0
    set cap_gap 1.6

    # Devices of a row: kind, instance, model, w (one finger), l, fingers, nets.
    # MOS nets are D G S B, a MIM's are top and bottom plate, the resistor's its two ends and bulk.

    # p-type row; the first-stage load XM3 (A) and XM4 (B) is split in two, A B B A between dummies
    set row1 {
        {cap Cs cap_mim_m3_1 4.54 4.54 1 {SUM P}}
        {mos XMr1 pfet_01v8_lvt 2 0.35 1 {SUM RSTB RAMP VDD}}
        {mos XMr2 pfet_01v8_lvt 1 0.35 1 {SUM RST SUM VDD}}
        {mos XMs1 pfet_01v8_lvt 1 0.35 1 {SUM RUNB mo VDD}}
        {mos XMs2 pfet_01v8_lvt 1 0.35 1 {dump RUN mo VDD}}
        {mos XMp1 pfet_01v8_lvt 0.55 0.35 1 {P RSTB dump VDD}}
        {mos XM5 pfet_01v8_lvt 10 1 16 {RAMP o1 VDD VDD}}
        {mos XM34d0 pfet_01v8_lvt 8 2 1 {VDD VDD VDD VDD}}
        {mos XM3a pfet_01v8_lvt 8 2 1 {d1 d1 VDD VDD}}
        {mos XM4a pfet_01v8_lvt 8 2 1 {o1 d1 VDD VDD}}
        {mos XM4b pfet_01v8_lvt 8 2 1 {o1 d1 VDD VDD}}
        {mos XM3b pfet_01v8_lvt 8 2 1 {d1 d1 VDD VDD}}
        {mos XM34d1 pfet_01v8_lvt 8 2 1 {VDD VDD VDD VDD}}
        {mos XM0 pfet_01v8 8 4 1 {MA VB0F VDD VDD}}
        {mos XM0r pfet_01v8 8 4 1 {ra VB0F VDD VDD}}
        {mos XMc pfet_01v8_lvt 8 1 1 {mo vc MA VDD}}
        {mos XMcr pfet_01v8_lvt 8 1 1 {rd VB1F ra VDD}}
        {mos XMg3 pfet_01v8_lvt 2 1 1 {rm rm VDD VDD}}
        {mos XMg4 pfet_01v8_lvt 2 1 1 {vc rm VDD VDD}}
        {mos XMd3 pfet_01v8_lvt 2 1 1 {bm bm VDD VDD}}
        {mos XMd4 pfet_01v8_lvt 2 1 1 {dump bm VDD VDD}}
    }

    # input pair: XM1 (A) and XM2 (B) in four fingers each, A B B A A B B A between dummies
    set row2 {
        {mos XM12d0 nfet_01v8 12 3 1 {VSS VSS VSS VSS}}
        {mos XM1a nfet_01v8 12 3 1 {d1 INN tail VSS}}
        {mos XM2a nfet_01v8 12 3 1 {o1 INP tail VSS}}
        {mos XM2b nfet_01v8 12 3 1 {o1 INP tail VSS}}
        {mos XM1b nfet_01v8 12 3 1 {d1 INN tail VSS}}
        {mos XM1c nfet_01v8 12 3 1 {d1 INN tail VSS}}
        {mos XM2c nfet_01v8 12 3 1 {o1 INP tail VSS}}
        {mos XM2d nfet_01v8 12 3 1 {o1 INP tail VSS}}
        {mos XM1d nfet_01v8 12 3 1 {d1 INN tail VSS}}
        {mos XM12d1 nfet_01v8 12 3 1 {VSS VSS VSS VSS}}
        {mos XMb1 nfet_01v8 4 1 2 {tail IB VSS VSS}}
        {mos XMb2 nfet_01v8 10 1 6 {RAMP IB VSS VSS}}
        {mos XMb0 nfet_01v8 4 1 1 {IB IB VSS VSS}}
        {cap Cg cap_mim_m3_1 14 14 1 {vc VDD}}
        {cap Cd cap_mim_m3_1 16 16 1 {dump VSS}}
    }

    set row3 {
        {mos XMb3 nfet_01v8 3.2 1 1 {btail IB VSS VSS}}
        {mos XMb4 nfet_01v8 0.8 1 1 {rtail IB VSS VSS}}
        {mos XMb5 nfet_01v8 0.8 1 1 {fa IB VSS VSS}}
        {mos XMb6 nfet_01v8 0.8 1 1 {fr IB VSS VSS}}
        {mos XMf1 nfet_01v8_lvt 2 1 1 {VDD MAG fa VSS}}
        {mos XMf2 nfet_01v8_lvt 2 1 1 {VDD ra fr VSS}}
        {mos XMg1 nfet_01v8 4 1 1 {rm fr rtail VSS}}
        {mos XMg2 nfet_01v8 4 1 1 {vc fa rtail VSS}}
        {mos XMd1 nfet_01v8 2 1 1 {bm VH btail VSS}}
        {mos XMd2 nfet_01v8 2 1 1 {dump dump btail VSS}}
        {mos XMdr nfet_01v8 2 2 1 {rd rd VSS VSS}}
        {mos XMp2 nfet_01v8 0.42 0.15 1 {P ARM VSS VSS}}
        {res XRz res_high_po_1p41 1.41 34 1 {o1 cz VSS}}
    }

    set rows [list $row1 $row2 $row3]

    # extent of a device about its centre (half width, half height) and its terminals:
    # {net up|down x y start}, start being via1 (metal1 pad), m4 (MIM top plate) or tab (MIM bottom plate)

    proc device_shape {dev} {
        lassign $dev kind name model w l nf nets
        set terms {}
        if {$kind eq "mos"} {
            lassign $nets nd ng ns nb
            set p [expr {$l + 0.29}]
            set x0 [expr {-$nf * $p / 2.0}]
            if {[string match p* $model]} {
                set gate_ofs 0.205
                set ring_ofs 0.83
            } else {
                set gate_ofs 0.16
                set ring_ofs 0.785
            }
            set hx [expr {-$x0 + 0.57}]
            set hy [expr {$w / 2.0 + $ring_ofs}]
            set gy [expr {$w / 2.0 + $gate_ofs + 0.16}]
            lappend terms [list $ng up $x0 $gy via1]
            lappend terms [list $ns down $x0 [expr {-$w / 2.0 + 0.16}] via1]
            lappend terms [list $nd up [expr {$x0 + $p}] [expr {$w / 2.0 - 0.16}] via1]
            lappend terms [list $nb down [expr {-$hx}] [expr {-$hy}] via1]
            return [list $hx [expr {$hy + 0.35}] $terms]
        } elseif {$kind eq "cap"} {
            lassign $nets nt nbot
            set hx [expr {$w / 2.0 + 0.93}]
            set hy [expr {$l / 2.0 + 0.2}]
            lappend terms [list $nt up -0.73 [expr {$l / 2.0 - 1.0}] m4]
            lappend terms [list $nbot down 0 [expr {-$hy - 0.4}] tab]
            return [list $hx $hy $terms]
        } else {
            lassign $nets na nc nb
            set pad [expr {$l / 2.0 + 0.9975}]
            lappend terms [list $na up -$pad 0 via1]
            lappend terms [list $nc up $pad 0 via1]
            lappend terms [list $nb down 0 -1.27 via1]
            return [list [expr {$l / 2.0 + 2.645}] 1.6 $terms]
        }
    }

    # place a device with its centre at (x, y) and draw its own straps

    proc place_device {dev x y} {
        lassign $dev kind name model w l nf nets
        if {$kind eq "mos"} {
            set p [expr {$l + 0.29}]
            set x0 [expr {-$nf * $p / 2.0}]
            if {[string match p* $model]} {
                set gate_ofs 0.205
                set ring_ofs 0.83
            } else {
                set gate_ofs 0.16
                set ring_ofs 0.785
            }
            set hx [expr {-$x0 + 0.57}]
            set hy [expr {$w / 2.0 + $ring_ofs}]
            box values [u [expr {$x - $hx}]] [u [expr {$y - $hy}]] [u [expr {$x - $hx}]] [u [expr {$y - $hy}]]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf m 1 guard 1 full_metal 1 viagb 100

            # gate fingers joined on metal1 above the channel, out to the first source stripe
            set hw [expr {max($l / 2.0 - 0.02, 0.145)}]
            set gy0 [expr {$y + $w / 2.0 + $gate_ofs}]
            rect m1 [expr {$x + $x0 - 0.13}] $gy0 [expr {$x + $x0 + ($nf - 1) * $p + $p / 2.0 + $hw}] [expr {$gy0 + 0.32}]
            via1 [expr {$x + $x0}] [expr {$gy0 + 0.16}]

            # the generator's lower gate contacts of a short gate are under metal1's minimum area
            if {$hw < 0.2} {
                for {set j 0} {$j < $nf} {incr j} {
                    set xg [expr {$x + $x0 + $j * $p + $p / 2.0}]
                    rect m1 [expr {$xg - 0.2}] [expr {$y - $w / 2.0 - $gate_ofs - 0.23}] [expr {$xg + 0.2}] [expr {$y - $w / 2.0 - $gate_ofs}]
                }
            }

            # source stripes joined on metal2 at the bottom, drain stripes at the top
            for {set k 0} {$k <= $nf} {incr k} {
                set xs [expr {$x + $x0 + $k * $p}]
                if {$k % 2 == 0} {
                    via1 $xs [expr {$y - $w / 2.0 + 0.16}]
                } else {
                    via1 $xs [expr {$y + $w / 2.0 - 0.16}]
                }
            }
            if {$nf > 1} {
                set last_s [expr {$x0 + 2 * ($nf / 2) * $p}]
                set last_d [expr {$x0 + (2 * (($nf - 1) / 2) + 1) * $p}]
                rect m2 [expr {$x + $x0 - 0.13}] [expr {$y - $w / 2.0}] [expr {$x + $last_s + 0.13}] [expr {$y - $w / 2.0 + 0.32}]
                rect m2 [expr {$x + $x0 + $p - 0.13}] [expr {$y + $w / 2.0 - 0.32}] [expr {$x + $last_d + 0.13}] [expr {$y + $w / 2.0}]
            }
            via1 [expr {$x - $hx}] [expr {$y - $hy}]
        } elseif {$kind eq "cap"} {
            set hx [expr {$w / 2.0 + 0.93}]
            set hy [expr {$l / 2.0 + 0.2}]
            box values [u [expr {$x - $hx}]] [u [expr {$y - $hy}]] [u [expr {$x - $hx}]] [u [expr {$y - $hy}]]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l
            rect m3 [expr {$x - 0.3}] [expr {$y - $hy - 0.7}] [expr {$x + 0.3}] [expr {$y - $hy}]
            via2 $x [expr {$y - $hy - 0.4}]
        } else {
            # the resistor is drawn upright and turned to lie along its row
            set half [expr {$l / 2.0 + 2.645}]
            set pad [expr {$l / 2.0 + 0.9975}]
            box values [u [expr {$x - 1.27}]] [u [expr {$y - $half}]] [u [expr {$x - 1.27}]] [u [expr {$y - $half}]]
            magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l guard 1 viagl 100 viagr 100
            select cell $name
            rotate 90
            move to [u [expr {$x - $half - 0.265}]] [u [expr {$y - 1.27 - 0.265}]]
            select clear
            foreach end [list -$pad $pad] { via1 [expr {$x + $end}] $y }
            via1 $x [expr {$y - 1.27}]
        }
    }

    # first pass: x of every device and the stubs of each channel zone
    set nrows [llength $rows]
    set x_dev0 6.5
    set zone_nets [dict create]
    set stub_x [dict create]
    set m4_blocks {}
    set row_shapes {}
    set x_max 0.0

    # channel zones and rows stacked from the bottom: channel c's lower zone serves row c, its upper zone row c-1
    proc level {channel zone} {
        upvar nrows nrows
        return [expr {3 * ($nrows - $channel) - ($zone eq "lower" ? 1 : 0)}]
    }
    proc add_stub {key net x} {
        upvar zone_nets zone_nets stub_x stub_x
        if {![dict exists $zone_nets $key] || [lsearch -exact [dict get $zone_nets $key] $net] < 0} {
            dict lappend zone_nets $key $net
        }
        dict lappend stub_x "$key $net" $x
    }

    for {set r 0} {$r < $nrows} {incr r} {
        set shapes {}
        set x $x_dev0
        set hmax 0.0
        set row_level [expr {[level $r lower] - 1}]
        foreach dev [lindex $rows $r] {
            lassign [device_shape $dev] hx hy terms
            set gap [expr {[lindex $dev 0] eq "cap" ? $cap_gap : $dev_gap}]
            if {$x > $x_dev0} { set x [expr {$x + $gap}] }
            set xc [expr {$x + $hx}]
            lappend shapes [list $dev $xc $hx $hy $terms]
            set x [expr {$x + 2 * $hx}]
            set hmax [expr {max($hmax, $hy)}]
            if {[lindex $dev 0] eq "cap"} {
                lappend m4_blocks [list [expr {$xc - $hx}] [expr {$xc + $hx}] $row_level $row_level]
            }
            foreach t $terms {
                lassign $t net dir tx ty start
                if {$dir eq "up"} { set key "$r lower" } else { set key "[expr {$r + 1}] upper" }
                add_stub $key $net [expr {$xc + $tx}]
                if {$start eq "m4"} {
                    lappend m4_blocks [list [expr {$xc + $tx - 0.2}] [expr {$xc + $tx + 0.2}] $row_level [level $r lower]]
                }
            }
        }
        set x_max [expr {max($x_max, $x)}]
        lappend row_shapes [list $shapes $hmax]
    }

    # C1 in two rows of four plates above channel 0, Cc1 and Cc2 stacked beside it
    set c1_w 24.8
    set cc_w 19.4
    set c1_pitch_x [expr {$c1_w + 1.86}]
    set c1_pitch_y [expr {$c1_w + 1.0}]
    set c1_x0 $x_dev0
    set cc_x0 [expr {$c1_x0 + 4 * $c1_pitch_x}]
    set sum_x [expr {$c1_x0 + 0.5 * $c1_pitch_x - 0.73}]
    set ramp_x [expr {$c1_x0 + 3.5 * $c1_pitch_x + 3.0}]
    set cz_x [expr {$cc_x0 + ($cc_w + 1.86) / 2.0 - 0.73}]
    add_stub "0 upper" SUM $sum_x
    add_stub "0 upper" RAMP $ramp_x
    add_stub "0 upper" cz $cz_x
    set top_level [level 0 upper]
    lappend m4_blocks [list [expr {$sum_x - 0.5}] [expr {$sum_x + 0.5}] $top_level $top_level]
    lappend m4_blocks [list [expr {$cz_x - 0.2}] [expr {$cz_x + 0.2}] $top_level $top_level]

    # a metal4 trunk for each net in more than one zone, and for the supplies, which it takes down to their rings
    set trunk_levels [dict create]
    set net_x [dict create]
    dict for {key nets} $zone_nets {
        set l [level {*}$key]
        foreach net $nets {
            if {[dict exists $trunk_levels $net]} {
                lassign [dict get $trunk_levels $net] l0 l1 count
                dict set trunk_levels $net [list [expr {min($l0, $l)}] [expr {max($l1, $l)}] [incr count]]
            } else {
                dict set trunk_levels $net [list $l $l 1]
            }
            dict lappend net_x $net {*}[dict get $stub_x "$key $net"]
        }
    }
    set trunk_order {}
    dict for {net levels} $trunk_levels {
        lassign $levels l0 l1 count
        if {$net eq "VDD" || $net eq "VSS"} {
            set l0 -1
        } elseif {$count < 2} {
            continue
        }
        dict set trunk_levels $net [list $l0 $l1]
        lappend trunk_order [list $net [expr {$l1 - $l0}]]
    }

    # trunks on a 0.7 um column grid, each as near the middle of its stubs as the columns already taken allow
    set trunk_x [dict create]
    set taken {}
    foreach item [lsort -integer -decreasing -index 1 $trunk_order] {
        set net [lindex $item 0]
        lassign [dict get $trunk_levels $net] l0 l1
        set xs [lsort -real [dict get $net_x $net]]
        set want [lindex $xs [expr {[llength $xs] / 2}]]
        set ncol [expr {int(($x_max - $x_dev0) / $track_pitch)}]
        set best {}
        for {set k 0} {$k < $ncol} {incr k} {
            set x [expr {$x_dev0 + 0.4 + $k * $track_pitch}]
            set free 1
            foreach t $taken {
                lassign $t tx t0 t1
                if {abs($tx - $x) < 0.01 && !($l1 < $t0 || $t1 < $l0)} { set free 0 }
            }
            foreach b $m4_blocks {
                lassign $b bx0 bx1 b0 b1
                if {$x > $bx0 - 0.5 && $x < $bx1 + 0.5 && !($l1 < $b0 || $b1 < $l0)} { set free 0 }
            }
            if {$free && ($best eq "" || abs($x - $want) < abs($best - $want))} { set best $x }
        }
        if {$best eq ""} { error "no free trunk column for $net" }
        dict set trunk_x $net $best
        lappend taken [list $best $l0 $l1]
    }

    # tracks: each net's span in a zone, from its trunk to its last stub, packed left to right into the fewest rows
    set track_slot [dict create]
    set zone_slots [dict create]
    dict for {key nets} $zone_nets {
        set spans {}
        foreach net $nets {
            set xs [dict get $stub_x "$key $net"]
            if {[dict exists $trunk_x $net]} { lappend xs [dict get $trunk_x $net] }
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set b [expr {max([tcl::mathfunc::max {*}$xs] + 0.2, $a + 1.2)}]
            lappend spans [list $net $a $b]
        }
        set ends {}
        foreach span [lsort -real -index 1 $spans] {
            lassign $span net a b
            set slot -1
            for {set s 0} {$s < [llength $ends]} {incr s} {
                if {[lindex $ends $s] + 0.4 <= $a} { set slot $s; break }
            }
            if {$slot < 0} {
                set slot [llength $ends]
                lappend ends $b
            } else {
                lset ends $slot $b
            }
            dict set track_slot "$key $net" [list $slot $a $b]
        }
        dict set zone_slots $key [llength $ends]
    }

    # y plan, from the bottom channel up
    set track_y [dict create]
    set y_bottom_track 6.0
    set y $y_bottom_track
    set row_y {}
    proc zone_tracks {key y} {
        upvar zone_slots zone_slots track_slot track_slot track_y track_y track_pitch track_pitch zone_nets zone_nets
        if {![dict exists $zone_slots $key]} { return $y }
        foreach net [dict get $zone_nets $key] {
            dict set track_y "$key $net" [expr {$y + [lindex [dict get $track_slot "$key $net"] 0] * $track_pitch}]
        }
        return [expr {$y + [dict get $zone_slots $key] * $track_pitch}]
    }
    set y [zone_tracks "$nrows upper" $y]
    for {set r [expr {$nrows - 1}]} {$r >= 0} {incr r -1} {
        set hmax [lindex $row_shapes $r 1]
        set yc [expr {$y - $track_pitch + $edge + $hmax}]
        set row_y [linsert $row_y 0 $yc]
        set y [expr {$yc + $hmax + $edge}]
        set y [zone_tracks "$r lower" $y]
        set y [expr {$y + 0.4}]
        set y [zone_tracks "$r upper" $y]
    }
    set y_top_track [expr {$y - $track_pitch}]

    # devices and their stubs
    for {set r 0} {$r < $nrows} {incr r} {
        lassign [lindex $row_shapes $r] shapes hmax
        set yc [lindex $row_y $r]
        set pfet_x0 {}
        set pfet_x1 {}
        set pfet_h 0.0
        foreach s $shapes {
            lassign $s dev xc hx hy terms
            place_device $dev $xc $yc
            if {[string match p* [lindex $dev 2]]} {
                if {$pfet_x0 eq ""} { set pfet_x0 [expr {$xc - $hx}] }
                set pfet_x1 [expr {$xc + $hx}]
                set pfet_h [expr {max($pfet_h, $hy)}]
            }
            foreach t $terms {
                lassign $t net dir tx ty start
                set x [expr {$xc + $tx}]
                set y0 [expr {$yc + $ty}]
                if {$dir eq "up"} { set key "$r lower" } else { set key "[expr {$r + 1}] upper" }
                set yt [dict get $track_y "$key $net"]
                if {$start eq "m4"} {
                    vwire m4 $x $y0 $yt $trunk_w
                    via3 $x $yt
                } else {
                    vwire m2 $x $y0 $yt $stub_w
                    via2 $x $yt
                }
            }
        }

        # one n-well under the row's p-type devices, so the wells of neighbours merge
        if {$pfet_x0 ne ""} {
            rect nwell [expr {$pfet_x0 - 0.3}] [expr {$yc - $pfet_h}] [expr {$pfet_x1 + 0.3}] [expr {$yc + $pfet_h}]
        }
    }

    # C1 and Cc; bottom plates are one metal3 sheet (RAMP)
    set cap_y0 [expr {$y_top_track + 2.8}]
    for {set row 0} {$row < 2} {incr row} {
        for {set col 0} {$col < 4} {incr col} {
            set xc [expr {$c1_x0 + $col * $c1_pitch_x + $c1_pitch_x / 2.0}]
            set yc [expr {$cap_y0 + $row * $c1_pitch_y + $c1_w / 2.0 + 0.2}]
            set name XC1[string index "abcdefgh" [expr {$row * 4 + $col}]]
            place_device [list cap $name cap_mim_m3_1 $c1_w $c1_w 1 {SUM RAMP}] $xc $yc
            # top plates joined in each column, and the lower row to a SUM bus underneath
            if {$row == 0} {
                vwire m4 [expr {$xc - 0.73}] [expr {$cap_y0 - 1.5}] [expr {$yc - $c1_w / 2.0 + 1.0}] 2.0
            } else {
                vwire m4 [expr {$xc - 0.73}] [expr {$yc - $c1_pitch_y}] [expr {$yc}] 2.0
            }
        }
    }
    # the gap between the two plate rows is metal3 too
    rect m3 $c1_x0 [expr {$cap_y0 + $c1_w + 0.3}] [expr {$c1_x0 + 4 * $c1_pitch_x}] [expr {$cap_y0 + $c1_pitch_y + 0.1}]

    set cc_pitch_y [expr {$cc_w + 1.0}]
    for {set k 0} {$k < 2} {incr k} {
        set xc [expr {$cc_x0 + ($cc_w + 1.86) / 2.0}]
        set yc [expr {$cap_y0 + $k * $cc_pitch_y + $cc_w / 2.0 + 0.2}]
        place_device [list cap XCc[expr {$k + 1}] cap_mim_m3_1 $cc_w $cc_w 1 {cz RAMP}] $xc $yc
        if {$k == 1} {
            vwire m4 [expr {$xc - 0.73}] [expr {$yc - $cc_pitch_y}] $yc 2.0
            rect m3 $cc_x0 [expr {$cap_y0 + $cc_w + 0.3}] [expr {$cc_x0 + $cc_w + 1.86}] [expr {$cap_y0 + $cc_pitch_y + 0.1}]
        }
    }
    set cap_x1 [expr {$cc_x0 + $cc_w + 1.86}]
    set cap_y1 [expr {$cap_y0 + $c1_pitch_y + $c1_w + 0.4}]

    # SUM bus under the lower plates, and the three cap nets into channel 0
    hwire m4 [expr {$cap_y0 - 1.0}] [expr {$sum_x - 1.0}] [expr {$c1_x0 + 3.5 * $c1_pitch_x + 0.27}] 1.0
    set yt [dict get $track_y "0 upper SUM"]
    vwire m4 $sum_x [expr {$cap_y0 - 1.0}] $yt 1.0
    via3 $sum_x $yt

    set yt [dict get $track_y "0 upper RAMP"]
    rect m3 [expr {$ramp_x - 0.3}] [expr {$cap_y0 - 0.7}] [expr {$ramp_x + 0.3}] $cap_y0
    via2 $ramp_x [expr {$cap_y0 - 0.4}]
    vwire m2 $ramp_x [expr {$cap_y0 - 0.4}] $yt $stub_w
    via2 $ramp_x $yt

    set yt [dict get $track_y "0 upper cz"]
    vwire m4 $cz_x [expr {$cap_y0 + 1.0}] $yt $trunk_w
    via3 $cz_x $yt

    # supply rings
    set vdd_ring_x0 0.0
    set vdd_ring_x1 1.5
    set vss_ring_x0 2.2
    set vss_ring_x1 3.7
    set x_max [expr {max($x_max, $cap_x1) + 3.0}]
    set ring_y0 [expr {$y_bottom_track - 5.0}]
    set ring_y1 [expr {$cap_y1 + 6.0}]
    foreach {layer a b} [list m4 $vdd_ring_x0 $vdd_ring_x1 m3 $vss_ring_x0 $vss_ring_x1] {
        set d [expr {$a - $vdd_ring_x0}]
        set w [expr {$b - $a}]
        set rx0 $a
        set rx1 [expr {$x_max + 3.7 - $d}]
        set ry0 [expr {$ring_y0 + $d}]
        set ry1 [expr {$ring_y1 - $d}]
        rect $layer $rx0 $ry0 [expr {$rx0 + $w}] $ry1
        rect $layer [expr {$rx1 - $w}] $ry0 $rx1 $ry1
        rect $layer $rx0 $ry0 $rx1 [expr {$ry0 + $w}]
        rect $layer $rx0 [expr {$ry1 - $w}] $rx1 $ry1
    }

    # tracks and trunks; the supplies' trunks end on the lower side of their rings
    set trunk_y [dict create]
    dict for {key slot} $track_slot {
        lassign $slot s a b
        set net [lindex $key 2]
        set y [dict get $track_y $key]
        hwire m3 $y $a $b $track_w
        if {[dict exists $trunk_x $net]} {
            via3 [dict get $trunk_x $net] $y
            dict lappend trunk_y $net $y
        }
    }
    dict for {net x} $trunk_x {
        set ys [dict get $trunk_y $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.2}]
        if {$net eq "VDD"} {
            set y0 [expr {$ring_y0 + 0.75}]
        } elseif {$net eq "VSS"} {
            set y0 [expr {$ring_y0 + 2.95}]
            via3 $x $y0
        }
        vwire m4 $x $y0 [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] $trunk_w
    }

    # port labels on metal: supplies on their rings, the rest on a trunk or a track
    proc port_label {name layer x y} {
        box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
        label $name c $layer
    }
    port_label VDD m4 [expr {($vdd_ring_x0 + $vdd_ring_x1) / 2.0}] [expr {($ring_y0 + $ring_y1) / 2.0}]
    port_label VSS m3 [expr {($vss_ring_x0 + $vss_ring_x1) / 2.0}] [expr {($ring_y0 + $ring_y1) / 2.0}]
    foreach net {VH VB0F VB1F RST RSTB RUN RUNB ARM IB RAMP SUM INN MA MAG INP} {
        if {[dict exists $trunk_x $net]} {
            set ys [dict get $trunk_y $net]
            port_label $net m4 [dict get $trunk_x $net] [lindex $ys 0]
        } else {
            set found 0
            dict for {key ys} $track_y {
                if {[lindex $key 2] eq $net && !$found} {
                    port_label $net m3 [expr {[lindex [dict get $track_slot $key] 1] + 0.4}] $ys
                    set found 1
                }
            }
            if {!$found} { error "port $net has no metal" }
        }
    }

    select top cell
    gds write $gds_file
} message]} {
    puts stderr "integrator_core layout: $message"
    exit 1
}
quit -noprompt
