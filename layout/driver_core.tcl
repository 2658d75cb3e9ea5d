# Arkod driver core, drawn from the kit's device generators (analog/driver_core.sp and its three stages).
# Run from the project's root by `make layout`:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/driver_core.tcl
# It writes build/layout/driver_core.gds, then adds the EXTBlock layer over each rppd body, which Magic
# does not write (layout/extblock.py).
#
# PLAN
# Rows of devices, each over a channel of horizontal Metal3 tracks, one track a net. Every device
# terminal leaves its device in a lane beside it and drops on Metal4 to its net's track in the channel
# under its row. A net in more than one channel climbs a Metal5 riser at the left edge. So Metal1 is
# the generators', Metal2 carries each device's straps and stubs, Metal3 the tracks, Metal4 the drops,
# Metal5 the risers and the Miller capacitors' bottom plates, TopMetal1 their top plates.
#
#   row 7   capacitors: the two Miller capacitors side by side, the reference capacitor
#   row 6   resistors: the switch-reference divider and the bias detector's load
#   row 5   output stage PMOS       row 4   output stage NMOS
#   row 3   summing stage PMOS      row 2   summing stage NMOS
#   row 1   input stage PMOS        row 0   input stage NMOS; rows 0 and 1 in a guard ring of their own
#
# Units are microns. A MOS is placed by its origin, the lower left corner of its generator cell with
# guard 1; the offsets below are the generator's (sg13_hv_nmos and sg13_hv_pmos, guard 1, conn_gates 1,
# no source, drain or gate vias), read from its GDS.

set out_dir build/layout
file mkdir $out_dir
cellname rename (UNNAMED) driver_core
snap internal

# LAYER GEOMETRY
set pad 0.2          ;# half the side of a via pad, 0.4 um squares: Metal2 to 4 minimum area is 0.144 um2
set wire 0.15        ;# half the width of a track or drop, 0.3 um
set pitch 0.8        ;# track pitch in a channel
set lane 0.8         ;# pitch of the drops in a device's lane

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# A stack of via pads from metal lo to metal hi, centred on x y.
proc stack {x y lo hi} {
    global pad
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m [expr {$x-$pad}] [expr {$y-$pad}] [expr {$x+$pad}] [expr {$y+$pad}]
    }
    for {set m $lo} {$m < $hi} {incr m} {
        rect via$m [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
    }
}

# A drop: terminal of net at x y, on metal level, to be carried down on Metal4 to the channel.
proc drop {net x y level} {
    global drops row
    stack $x $y $level 4
    lappend drops($row) [list $net $x $y]
}

# MOS
# name type w l nf: w is the total width, drawn in nf fingers of w/nf.
# d g s b: nets; even diffusion strips are d, odd ones s.
proc mos {name type wtot l nf d g s b} {
    global xcur row rowy drops
    set w [expr {double($wtot)/$nf}]
    set p [expr {$l + 0.38}]
    set x0 [expr {$xcur + 2.2}]
    set y0 $rowy($row)
    set tiny [expr {$w < 1.9}]
    box $x0 $y0 $x0 $y0
    if {$tiny} {
        # narrow devices: no ring of their own (their bulk is the substrate or a neighbour's n-well);
        # the generator's guard-0 cell has other offsets from the origin, read from its GDS below
        magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 0 conn_gates 1 \
            viasrc 0 viadrn 0 viagate 0
        # strips: x from sx(i), y from ys1 to ys2; gate bar bottom gy1 gy2
        if {$type eq "sg13_hv_pmos"} {
            set sx0 [expr {$x0 + 0.64}]; set ys1 [expr {$y0 + 0.69}]; set ys2 [expr {$y0 + 0.69 + $w - 0.14}]
            set gy1 [expr {$y0 + 0.32}]; set gy2 [expr {$y0 + 0.48}]
        } else {
            set sx0 [expr {$x0 + 0.02}]; set ys1 [expr {$y0 + 0.44}]; set ys2 [expr {$y0 + 0.44 + $w - 0.14}]
            set gy1 [expr {$y0 + 0.07}]; set gy2 [expr {$y0 + 0.23}]
        }
        set yc [expr {($ys1 + $ys2)/2}]
        # widen each strip outwards so that it holds a via and has the minimum Metal1 area
        rect metal1 [expr {$sx0 - 0.16}] $ys1 [expr {$sx0 + 0.26}] $ys2
        set sx1 [expr {$sx0 + $p}]
        rect metal1 $sx1 $ys1 [expr {$sx1 + 0.42}] $ys2
        if {$type eq "sg13_hv_pmos"} {
            # its n-well joins the one of the device before it, whose ring ties it to vdd
            rect nwell $::nwell_right $y0 [expr {$x0 + 0.1}] [expr {$y0 + $w + 1.24}]
        }
        rect via1 [expr {$sx0 - 0.05}] [expr {$yc - 0.1}] [expr {$sx0 + 0.21}] [expr {$yc + 0.1}]
        rect via1 [expr {$sx1 + 0.05}] [expr {$yc - 0.1}] [expr {$sx1 + 0.31}] [expr {$yc + 0.1}]
        # d to the left lane, s to the right lane, on Metal2 at the strips' height
        set xr [expr {$sx1 + 0.42}]
        set xd [expr {$x0 - 1.0}]
        set xs [expr {$xr + 1.0}]
        rect metal2 [expr {$xd}] [expr {$yc - 0.2}] [expr {$sx0 + 0.26}] [expr {$yc + 0.2}]
        rect metal2 [expr {$sx1}] [expr {$yc - 0.2}] [expr {$xs}] [expr {$yc + 0.2}]
        drop $d $xd $yc 2
        drop $s $xs $yc 2
        # gate: a pad under the bottom bar, then Metal2 to the left lane below the drain's stub
        set xg [expr {$sx0 + 0.26 + ($p - 0.26)/2}]
        set yg [expr {$gy1 - 0.3}]
        rect metal1 [expr {$xg - 0.2}] [expr {$yg - 0.2}] [expr {$xg + 0.2}] $gy2
        rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
        set xgl [expr {$x0 - 1.8}]
        rect metal2 $xgl [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
        drop $g $xgl $yg 2
        set xcur [expr {$xs + 0.6}]
        return
    }
    # w of 1.9 um or more: contacts cover the middle of each strip, so the gate bar has room for a pad
    set dc [expr {int(100.0*($w - 1.0)/$w)}]
    magic::gencell sg13g2::$type $name w $w l $l nf $nf guard 1 conn_gates 1 \
        viasrc 0 viadrn 0 viagate 0 diffcov $dc
    set yc [expr {$y0 + ($w + 1.18)/2}]
    set xring [expr {$x0 + 1.10 + $nf*$p}]
    set xd [expr {$xring + 1.0}]
    set xs [expr {$xring + 1.0 + $::lane}]
    # straps: drain below the middle, source above
    set yd [expr {$yc - 0.3}]
    set ys [expr {$yc + 0.3}]
    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x0 + 0.38 + $i*$p}]
        set yv [expr {$i % 2 ? $ys : $yd}]
        rect via1 $sx [expr {$yv - 0.13}] [expr {$sx + 0.26}] [expr {$yv + 0.13}]
    }
    rect metal2 [expr {$x0 + 0.38}] [expr {$yd - 0.15}] $xd [expr {$yd + 0.15}]
    rect metal2 [expr {$x0 + 0.38 + $p}] [expr {$ys - 0.15}] $xs [expr {$ys + 0.15}]
    drop $d $xd $yd 2
    drop $s $xs $ys 2
    # gate: a pad on the bottom bar in the first finger, Metal2 out to the left lane
    set xg [expr {$x0 + 0.64 + ($p - 0.26)/2}]
    set yg [expr {$y0 + 0.5}]
    rect metal1 [expr {$xg - 0.2}] [expr {$y0 + 0.29}] [expr {$xg + 0.2}] [expr {$y0 + 0.7}]
    rect via1 [expr {$xg - 0.1}] [expr {$yg - 0.1}] [expr {$xg + 0.1}] [expr {$yg + 0.1}]
    set xgl [expr {$x0 - 1.2}]
    rect metal2 $xgl [expr {$yg - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    drop $g $xgl $yg 2
    # bulk: the ring's left side, out on Metal1 to the far lane
    set xb [expr {$x0 - 2.0}]
    rect metal1 $xb [expr {$yc - 0.2}] [expr {$x0 + 0.08}] [expr {$yc + 0.2}]
    drop $b $xb $yc 1
    set ::nwell_right [expr {$xring - 0.2}]
    set xcur [expr {$xs + 0.6}]
}

# RESISTOR
# n straight rppd segments of l in one ring, in series by Metal2 jumpers, both ends at the bottom
# (n even). Drawn straight, since a snake from the generator extracted as no rppd at all
# (doc/notes/driver-core-layout.md).
proc res {name n l a b bulk} {
    global xcur row rowy
    set x0 [expr {$xcur + 2.2}]
    set y0 $rowy($row)
    box $x0 $y0 $x0 $y0
    magic::gencell sg13g2::rppd $name w 0.5 l $l nx $n bar 0
    lappend ::res_bodies [list [expr {$x0 + 0.56}] [expr {$y0 + 0.99}] \
        [expr {$x0 + 0.56 + ($n - 1)*0.98 + 0.5}] [expr {$y0 + 0.99 + $l}]]
    set yb [expr {$y0 + 0.75}]
    set yt [expr {$y0 + $l + 1.23}]
    for {set i 0} {$i < $n - 1} {incr i} {
        set x1 [expr {$x0 + 0.63 + $i*0.98}]
        set x2 [expr {$x0 + 0.99 + ($i + 1)*0.98}]
        set y [expr {$i % 2 ? $yb : $yt}]
        rect metal2 $x1 [expr {$y - 0.185}] $x2 [expr {$y + 0.185}]
    }
    drop $a [expr {$x0 + 0.81}] $yb 2
    drop $b [expr {$x0 + 0.81 + ($n - 1)*0.98}] $yb 2
    set xb [expr {$x0 - 1.0}]
    set ym [expr {$y0 + $l/2 + 1.0}]
    rect metal1 $xb [expr {$ym - 0.2}] [expr {$x0 + 0.08}] [expr {$ym + 0.2}]
    drop $bulk $xb $ym 1
    set xcur [expr {$x0 + $n*0.98 + 1.5}]
}

# MIM CAPACITOR
# w by l, top plate (TopMetal1) on net top, bottom plate (Metal5) on net bottom. The top plate comes
# down by a TopMetal1 tab and TopVia1 onto a Metal5 pad of its own under the capacitor.
proc cap {name w l top bottom} {
    global xcur row rowy drops
    set x0 [expr {$xcur + 2.2}]
    set y0 $rowy($row)
    box $x0 $y0 $x0 $y0
    magic::gencell sg13g2::cap_cmim $name w $w l $l
    # bottom plate: its 0.6 um margin left of the MIM
    set xb [expr {$x0 + 0.3}]
    set yb [expr {$y0 + 1.5}]
    stack $xb $yb 4 5
    lappend drops($row) [list $bottom $xb $yb]
    # top plate
    set xt [expr {$x0 + 0.6 + $w/2}]
    rect metal6 [expr {$xt - 1.0}] [expr {$y0 - 3.2}] [expr {$xt + 1.0}] [expr {$y0 + 3.0}]
    rect metal5 [expr {$xt - 1.0}] [expr {$y0 - 3.2}] [expr {$xt + 1.0}] [expr {$y0 - 1.0}]
    rect via5 [expr {$xt - 0.5}] [expr {$y0 - 2.6}] [expr {$xt + 0.5}] [expr {$y0 - 1.6}]
    set yt [expr {$y0 - 2.1}]
    stack [expr {$xt + 0.6}] $yt 4 5
    lappend drops($row) [list $top [expr {$xt + 0.6}] $yt]
    set xcur [expr {$x0 + $w + 1.2 + 1.0}]
}

# NETS OF AN ITEM, for the channel under its row
proc item_nets {item} {
    switch [lindex $item 0] {
        mos {return [lrange $item 6 9]}
        res {return [lrange $item 4 6]}
        cap {return [lrange $item 4 5]}
    }
}
proc item_height {item} {
    switch [lindex $item 0] {
        mos {return [expr {double([lindex $item 3])/[lindex $item 5] + 1.3}]}
        res {return [expr {[lindex $item 3] + 1.5}]}
        cap {return [expr {[lindex $item 3] + 1.2}]}
    }
}

# ROWS
# Each item: mos name type w l nf d g s b | res name n l a b bulk | cap name w l top bottom.
# Sizes w and l are the schematic's, where each has its reason; nf splits w into fingers of 4.6 to 8 um
# (the narrow replicas in one), so that the rows keep one height, and each unit of a matched group has
# the nf of its partners.
set N sg13_hv_nmos
set P sg13_hv_pmos

# input stage, NMOS: the N pair common-centroid (A = in+ side, B = in- side, ABBA ABBA) between
# dummies tied to vss, its tail mirror beside it
set pair_n_plus  {9.2 1.52 2 fold_n_right inp tail_n vss}
set pair_n_minus {9.2 1.52 2 fold_n_left inn tail_n vss}
set rows(0) [list \
    [list mos xswitch_diode $N 40 1 8 switch_out switch_out vss vss] \
    [list mos xtail_n $N 40 1 8 tail_n switch_out vss vss] \
    [list mos xdummy_n_1 $N 9.2 1.52 2 vss vss vss vss] \
    [concat mos xpair_n_plus_1 $N $pair_n_plus] [concat mos xpair_n_minus_1 $N $pair_n_minus] \
    [concat mos xpair_n_minus_2 $N $pair_n_minus] [concat mos xpair_n_plus_2 $N $pair_n_plus] \
    [concat mos xpair_n_plus_3 $N $pair_n_plus] [concat mos xpair_n_minus_3 $N $pair_n_minus] \
    [concat mos xpair_n_minus_4 $N $pair_n_minus] [concat mos xpair_n_plus_4 $N $pair_n_plus] \
    [list mos xdummy_n_2 $N 9.2 1.52 2 vss vss vss vss] \
    [list mos xboost_n $N 36 0.6 6 boost_n inp inn vss] \
    [list mos xenable_p $N 6 0.6 1 boost_p bias_on fold_p_right vss] ]

# input stage, PMOS: the P pair the same way, dummies tied to its well (tail_p)
set pair_p_plus  {13 0.62 2 fold_p_right inp tail_p tail_p}
set pair_p_minus {13 0.62 2 fold_p_left inn tail_p tail_p}
set rows(1) [list \
    [list mos xdiode_in $P 7.5 1 1 ib1 ib1 vdd vdd] \
    [list mos xtail $P 255 1 34 tail_p ib1 vdd vdd] \
    [list mos xheader $P 60 0.5 8 divider_top ib1 vdd vdd] \
    [list mos xdummy_p_1 $P 13 0.62 2 tail_p tail_p tail_p tail_p] \
    [concat mos xpair_p_plus_1 $P $pair_p_plus] [concat mos xpair_p_minus_1 $P $pair_p_minus] \
    [concat mos xpair_p_minus_2 $P $pair_p_minus] [concat mos xpair_p_plus_2 $P $pair_p_plus] \
    [concat mos xpair_p_plus_3 $P $pair_p_plus] [concat mos xpair_p_minus_3 $P $pair_p_minus] \
    [concat mos xpair_p_minus_4 $P $pair_p_minus] [concat mos xpair_p_plus_4 $P $pair_p_plus] \
    [list mos xdummy_p_2 $P 13 0.62 2 tail_p tail_p tail_p tail_p] \
    [list mos xswitch $P 40 0.4 8 switch_out reference tail_p tail_p] \
    [list mos xboost_p $P 48 0.5 6 boost_p inp inn vdd] \
    [list mos xenable_n $P 30 0.5 4 boost_n bias_off fold_n_right vdd] ]

# summing stage, NMOS: the bottom mirror interdigitated (L R L R ...) with its replicas beside it,
# then its cascodes interdigitated with their replica stacks, then the floating NMOS and its replica
set bottom_l {20.3 1.9 3 fold_p_left gate_bottom vss vss}
set bottom_r {20.3 1.9 3 fold_p_right gate_bottom vss vss}
set casc_l {50 0.45 8 gate_bottom cascode_n fold_p_left vss}
set casc_r {50 0.45 8 gate_n cascode_n fold_p_right vss}
set rows(2) {}
for {set i 1} {$i <= 5} {incr i} {
    lappend rows(2) [concat mos xbottom_left_$i $N $bottom_l] [concat mos xbottom_right_$i $N $bottom_r]
}
lappend rows(2) \
    [list mos xstack_n_mirror $N 3.904 1.9 1 stack_n stack_n vss vss] \
    [list mos xsink_float $N 5.856 1.9 1 float_p stack_n vss vss]
for {set i 1} {$i <= 5} {incr i} {
    lappend rows(2) [concat mos xbottom_cascode_left_$i $N $casc_l] [concat mos xbottom_cascode_right_$i $N $casc_r]
}
lappend rows(2) \
    [list mos xbias_cascode_n $N 6.25 0.45 1 cascode_n cascode_n bias_n_mid vss] \
    [list mos xbias_mirror_n $N 0.57 1.9 1 bias_n_mid cascode_n vss vss] \
    [list mos xsink_cascode $N 6.25 0.45 1 cascode_p cascode_n sink_mid vss] \
    [list mos xsink_mirror $N 0.57 1.9 1 sink_mid cascode_n vss vss] \
    [list mos xfloat_n $N 52.5 0.45 7 gate_top float_n gate_bottom vss] \
    [list mos xstack_n_float $N 2 0.45 1 float_n float_n stack_n vss]

# summing stage, PMOS: the top mirror interdigitated with its replica, the cascodes LRRL LRRL with
# their bias stack, the floating PMOS with its replica, and the bias diodes
set top_l {14.9 0.85 2 fold_n_left gate_top vdd vdd}
set top_r {14.9 0.85 2 fold_n_right gate_top vdd vdd}
set tcasc_l {25 0.4 5 gate_top cascode_p fold_n_left vdd}
set tcasc_r {25 0.4 5 gate_p cascode_p fold_n_right vdd}
set rows(3) {}
for {set i 1} {$i <= 7} {incr i} {
    lappend rows(3) [concat mos xtop_left_$i $P $top_l] [concat mos xtop_right_$i $P $top_r]
}
lappend rows(3) [list mos xstack_p_mirror $P 4.012 0.85 1 stack_p stack_p vdd vdd]
foreach {i side} {1 l 1 r 2 r 2 l 3 l 3 r 4 r 4 l} {
    lappend rows(3) [concat mos xtop_cascode_${side}_$i $P [set tcasc_$side]]
}
lappend rows(3) \
    [list mos xbias_cascode_p $P 2.5 0.4 1 cascode_p cascode_p bias_p_mid vdd] \
    [list mos xbias_mirror_p $P 0.596 0.85 1 bias_p_mid cascode_p vdd vdd] \
    [list mos xfloat_p $P 70 0.4 10 gate_bottom float_p gate_top vdd] \
    [list mos xstack_p_float $P 4 0.4 1 float_p float_p stack_p vdd] \
    [list mos xdiode_float $P 7.5 1 1 ib2 ib2 vdd vdd] \
    [list mos xsource_float $P 7.5 1 1 float_n ib2 vdd vdd] \
    [list mos xdiode_cascode $P 7.5 1 1 ib4 ib4 vdd vdd] \
    [list mos xsource_cascode $P 7.5 1 1 cascode_n ib4 vdd vdd]

# output stage, NMOS: the output device, the class-AB control with its replica stack beside it, the
# off-state devices and the inverting-input switches
set rows(4) [list \
    [list mos xout_n $N 90 0.6 15 out gate_n vss vss] \
    [list mos xstack_n_out $N 0.648 0.6 1 stack_n2 stack_n2 vss vss] \
    [list mos xcontrol_n $N 23.3 0.6 4 gate_p class_ab_n gate_n vss] \
    [list mos xstack_n_control $N 2.33 0.6 1 class_ab_n class_ab_n stack_n2 vss] \
    [list mos xsink $N 1.0 0.6 1 class_ab_p stack_n2 vss vss] \
    [list mos xinvert_n $N 1.0 0.6 1 bias_off bias_on vss vss] \
    [list mos xpull_off_n $N 1.0 0.6 1 gate_n bias_off vss vss] \
    [list mos xfeedback_n $N 32 0.6 4 out hold_b inn vss] \
    [list mos xhold_n $N 32 0.6 4 vmid hold inn vss] ]

# output stage, PMOS
set rows(5) [list \
    [list mos xout_p $P 150 0.5 25 out gate_p vdd vdd] \
    [list mos xstack_p_out $P 1.08 0.5 1 stack_p2 stack_p2 vdd vdd] \
    [list mos xcontrol_p $P 43.75 0.5 7 gate_n class_ab_p gate_p vdd] \
    [list mos xstack_p_control $P 4.375 0.5 1 class_ab_p class_ab_p stack_p2 vdd] \
    [list mos xdiode_out $P 7.5 1 1 ib3 ib3 vdd vdd] \
    [list mos xsource_out $P 7.5 1 1 class_ab_n ib3 vdd vdd] \
    [list mos xdetect $P 30 1 4 bias_on ib3 vdd vdd] \
    [list mos xinvert_p $P 2 0.5 1 bias_off bias_on vdd vdd] \
    [list mos xpull_off_p $P 2 0.5 1 gate_p bias_on vdd vdd] \
    [list mos xfeedback_p $P 80 0.5 10 out hold inn vdd] \
    [list mos xhold_p $P 80 0.5 10 vmid hold_b inn vdd] ]

# resistors: the divider of the current switch's reference, and the bias detector's load
set rows(6) [list \
    [list res xdivider_top 10 22 divider_top reference vss] \
    [list res xdivider_bottom 10 24 reference vss vss] \
    [list res xdetect_load 30 23 bias_on vss vss] ]

# capacitors: the two Miller capacitors side by side, bottom plates on out, so that their plate
# capacitance loads the output and not the cascode sources; the switch reference's capacitor
set rows(7) [list \
    [list cap xmiller_n 25.8 25.8 fold_n_right out] \
    [list cap xmiller_p 25.8 25.8 fold_p_right out] \
    [list cap xreference_cap 20 20 reference vss] ]
set nrows 8

# PLACEMENT
# Bottom up: the channel of a row under it, then the row.
set y 0.0
for {set row 0} {$row < $nrows} {incr row} {
    set nets {}
    set height 0
    foreach item $rows($row) {
        foreach net [item_nets $item] {
            if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
        }
        set height [expr {max($height, [item_height $item])}]
    }
    set i 0
    foreach net $nets {
        set track($row,$net) [expr {$y + 0.6 + $i*$pitch}]
        incr i
    }
    set channel_nets($row) $nets
    set top [expr {$y + 0.6 + ($i - 1)*$pitch + 0.6}]
    set rowy($row) [expr {$top + ([lindex $rows($row) 0 0] eq "cap" ? 4.0 : 2.0)}]
    set drops($row) {}
    set xcur 0.0
    foreach item $rows($row) {
        if {[lindex $item 0] eq "mos"} {
            mos {*}[lrange $item 1 9]
        } else {
            [lindex $item 0] {*}[lrange $item 1 end]
        }
    }
    set y [expr {$rowy($row) + $height + 1.5}]
    if {$row == 1} {
        # room for the input stage's guard ring
        set ring_top [expr {$y + 1.0}]
        set ring_right [expr {max($ring_right, $xcur)}]
        set y [expr {$ring_top + 1.5}]
    } elseif {$row == 0} {
        set ring_right $xcur
    }
}

# INPUT STAGE GUARD RING
# A substrate ring around the input stage's rows and their channels, tied to vss where the vss track
# of the bottom channel crosses its left side; the rows above start clear of it.
proc ring {x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect psd $a $b $c $d
        rect psc [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}
set ring_x1 -1.4
set ring_x2 [expr {$ring_right + 1.0}]
ring $ring_x1 -1.6 $ring_x2 $ring_top
stack [expr {$ring_x1 + 0.3}] $track(0,vss) 1 3

# CHANNELS
# Each drop comes down on Metal4 to its net's track, where a Metal3 to Metal4 via joins them.
for {set row 0} {$row < $nrows} {incr row} {
    foreach d $drops($row) {
        lassign $d net x ydrop
        set yt $track($row,$net)
        rect metal4 [expr {$x - $wire}] $yt [expr {$x + $wire}] $ydrop
        stack $x $yt 3 4
        lappend xs($row,$net) $x
    }
}

# RISERS
# A net in more than one channel climbs a Metal5 riser left of the rows, one column a net.
set column 0
foreach net [lsort -unique [concat {*}[lmap r [lsort -integer [array names channel_nets]] {set channel_nets($r)}]]] {
    set rows_of_net {}
    for {set row 0} {$row < $nrows} {incr row} {
        if {[info exists track($row,$net)]} {lappend rows_of_net $row}
    }
    if {[llength $rows_of_net] > 1} {
        set xr [expr {-2.0 - $column*1.0}]
        incr column
        foreach row $rows_of_net {
            stack $xr $track($row,$net) 3 5
            lappend xs($row,$net) $xr
        }
        rect metal5 [expr {$xr - $wire}] $track([lindex $rows_of_net 0],$net) \
            [expr {$xr + $wire}] $track([lindex $rows_of_net end],$net)
    }
}
for {set row 0} {$row < $nrows} {incr row} {
    foreach net $channel_nets($row) {
        set yt $track($row,$net)
        set x1 [tcl::mathfunc::min {*}$xs($row,$net)]
        set x2 [tcl::mathfunc::max {*}$xs($row,$net)]
        rect metal3 [expr {$x1 - $pad}] [expr {$yt - $wire}] [expr {$x2 + $pad}] [expr {$yt + $wire}]
    }
}

# PORTS
# Each port labelled on its track in the lowest channel that holds it.
foreach net {inp out vmid hold hold_b ib1 ib2 ib3 ib4 vdd vss} {
    for {set row 0} {$row < $nrows} {incr row} {
        if {[info exists track($row,$net)]} break
    }
    set yt $track($row,$net)
    set x1 [tcl::mathfunc::min {*}$xs($row,$net)]
    box [expr {$x1 - $pad}] [expr {$yt - $wire}] [expr {$x1 + $pad}] [expr {$yt + $wire}]
    label $net FreeSans 0.3 0 0 0 c metal3
    port make
}

# OUTPUT
select top cell
gds write $out_dir/driver_core.gds
set f [open $out_dir/driver_core.rppd w]
foreach b $res_bodies {puts $f $b}
close $f
if {[catch {exec $::env(PYTHON_EXE) layout/extblock.py $out_dir/driver_core.gds $out_dir/driver_core.rppd} message]} {
    puts stderr "extblock: $message"
    file delete $out_dir/driver_core.gds
}

quit -noprompt
