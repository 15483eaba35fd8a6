# lna_well layout

# Sizes: kit device, fingers, finger width and length in um
set sizes {}
lappend sizes segment    res_high_po_1p41 1 1.41 2.70  ;# 15 of 0.89 kohm draw 30 uA from the 0.4 V feed
lappend sizes switch     nfet_01v8        1 2.00 0.15  ;# near 0.5 kohm, five in series keep a tap under 14 kohm
lappend sizes feed       nfet_01v8        4 5.00 0.15  ;# drops under 2 mV at the string's current
lappend sizes inverter_n nfet_01v8        1 0.42 0.15  ;# static code, least width
lappend sizes inverter_p pfet_01v8        1 0.84 0.15  ;# twice the NMOS for an even switching point

# String positions from the left, with a dummy at each end
# The string runs out along the odd positions and back along the even ones, so its halves
# interleave and a gradient across the row moves the middle taps about half as far.
set string {dummy r1 r15 r2 r14 r3 r13 r4 r12 r5 r11 r6 r10 r7 r9 r8 dummy}

# Tap tree rows from the bottom, each switch as name gate source drain
# The first row is in slot order under the taps. Each later switch sits midway between the
# two switches that drive its source.
set tree {
    {
        {s0a b0_n vss pair0} {s0b b0 tap1 pair0} {s7b b0 feed pair7} {s7a b0_n tap14 pair7}
        {s1a b0_n tap2 pair1} {s6b b0 tap13 pair6} {s1b b0 tap3 pair1} {s6a b0_n tap12 pair6}
        {s2a b0_n tap4 pair2} {s5b b0 tap11 pair5} {s2b b0 tap5 pair2} {s5a b0_n tap10 pair5}
        {s3a b0_n tap6 pair3} {s4b b0 tap9 pair4} {s3b b0 tap7 pair3} {s4a b0_n tap8 pair4}
    }
    {
        {q0a b1_n pair0 quad0} {q0b b1 pair1 quad0} {q1a b1_n pair2 quad1} {q1b b1 pair3 quad1}
        {q2a b1_n pair4 quad2} {q2b b1 pair5 quad2} {q3a b1_n pair6 quad3} {q3b b1 pair7 quad3}
    }
    {
        {h0a b2_n quad0 half0} {h0b b2 quad1 half0} {h1a b2_n quad2 half1} {h1b b2 quad3 half1}
    }
    {
        {t0 b3_n half0 select} {t1 b3 half1 select} {release en select well}
    }
}

# Gate buses of each row from the bottom, and the inverter that drives each row's pair
set buses {{b0_n b0} {b1_n b1} {b2_n b2} {b3_n b3 en}}
set inverters {b0 b1 b2 b3}

# Drain nets of the string's return half take the upper track of their row
set return_nets {pair4 pair5 pair6 pair7 quad2 quad3 half1 well}

set ports {well replica b3 b2 b1 b0 en vdd vss}

# Spacings in um
set segment_space 0.49
set string_ring_gap 0.60
set tap_width 0.41
set gap 0.30
set track_height 0.40
set track_pitch 0.70
set feed_gap 0.80
set ring_gap 0.50
set well_gap 0.60
set well_inset 0.30

# Contact arrays of two cuts, as width and height
set via1_across {0.60 0.32}
set via1_along {0.26 0.60}
set via2_across {0.72 0.32}
set via2_along {0.32 0.72}
set riser_width 0.40

source layout/procs.tcl

proc size_of {device} {
    foreach {name model fingers width length} $::sizes {
        if {$name eq $device} {return [list $model $fingers $width $length]}
    }
    fail "no size for $device"
}

# Draw a one-finger switch with its gate contacted below the channel
# Returns its source and drain columns as x y1 y2 and its gate contact as x y.
proc switch_cell {cell device} {
    lassign [size_of $device] model fingers width length
    device $cell $model [dict create w $width l $length nf $fingers guard 0 topc 0 botc 1]
    set diffc [expr {[string match pfet* $model] ? "pdiffc" : "ndiffc"}]
    set columns [lsort -real -index 0 [lmap r [rects $cell $diffc] {
        list [expr {([lindex $r 0] + [lindex $r 2]) / 2}] [lindex $r 1] [lindex $r 3]}]]
    if {[llength $columns] != 2} {fail "$cell has [llength $columns] diffusion columns"}
    set contacts [rects $cell polycont]
    if {[llength $contacts] != 1} {fail "$cell has [llength $contacts] gate contacts"}
    lassign [lindex $contacts 0] x1 y1 x2 y2
    set gate_x [expr {($x1 + $x2) / 2}]
    set gate_y [expr {($y1 + $y2) / 2}]

    # Widen the gate contact to two cuts of licon and mcon
    set parent [cellname list self]
    load $cell
    rect poly [expr {$gate_x - 0.35}] [expr {$gate_y - 0.165}] [expr {$gate_x + 0.35}] [expr {$gate_y + 0.165}]
    rect li [expr {$gate_x - 0.35}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.35}] [expr {$gate_y + 0.085}]
    rect m1 [expr {$gate_x - 0.325}] [expr {$gate_y - 0.115}] [expr {$gate_x + 0.325}] [expr {$gate_y + 0.115}]
    via_array $gate_x $gate_y 0.53 0.17 {pc mcon}

    # Give short columns two mcon cuts by running their li and metal 1 on past the channel
    foreach column $columns {
        lassign $column x y1 y2
        if {[cuts mcon 0.17 [expr {$y2 - $y1}]] >= 2} continue
        rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$y1 + 0.55}]
        rect m1 [expr {$x - 0.115}] [expr {$y1 - 0.06}] [expr {$x + 0.115}] [expr {$y1 + 0.61}]
        via_array $x [expr {$y1 + 0.275}] 0.17 0.53 mcon
    }
    save
    load $parent
    return [dict create cell $cell source [lindex $columns 0] drain [lindex $columns 1] \
        gate [list $gate_x $gate_y]]
}

# Paint contacts of two cuts laid across or along a wire
proc across {x y layers} {
    via_enclosed $x $y [lmap layer $layers {list $layer {*}[set ::${layer}_across]}]
}

proc along {x y layers} {
    via_enclosed $x $y [lmap layer $layers {list $layer {*}[set ::${layer}_along]}]
}

# Paint a vertical metal 3 riser
proc riser {x y1 y2} {
    set half [expr {$::riser_width / 2}]
    rect m3 [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Note how far a net's horizontal metal must reach on a track
set spans {}
proc span {track net x1 x2} {
    global spans
    set key [list $track $net]
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] from to
        dict set spans $key [list [expr {min($from, $x1)}] [expr {max($to, $x2)}]]
    } else {
        dict set spans $key [list $x1 $x2]
    }
}

# Start from an empty folder, since Magic would load and draw over cells left by an earlier run
puts "layout: drawing lna_well"
file delete -force build/layout/lna_well build/layout/lna_well.gds
file mkdir build/layout/lna_well
cd build/layout/lna_well
load lna_well

# Check the contact arrays
foreach {layer size} [list via1 $via1_across via1 $via1_along via2 $via2_across via2 $via2_along] {
    if {[cuts $layer {*}$size] < 2} {fail "a $layer array of $size holds under two cuts"}
}

# Draw the device cells
lassign [size_of segment] model fingers width length
set segment [device lna_well_segment $model [dict create w $width l $length guard 0]]
set segment_pitch [grid [expr {[lindex $segment 3] - [lindex $segment 1] + $segment_space}]]
set contacts [lsort -real -index 1 [rects lna_well_segment xpolycontact]]
set segment_end [lindex [lindex $contacts end] 3]
set pad_low [lindex [lindex $contacts end] 1]
set switch [switch_cell lna_well_switch switch]
set inverter_n [switch_cell lna_well_inverter_n inverter_n]
set inverter_p [switch_cell lna_well_inverter_p inverter_p]
lassign [size_of feed] model fingers width length
set feed [device lna_well_feed $model \
    [dict create w $width l $length nf $fingers guard 0 min_allc 0 topc 1 botc 1]]
set feed_columns [lsort -real [lmap r [rects lna_well_feed ndiffc] {
    expr {([lindex $r 0] + [lindex $r 2]) / 2}}]]
set feed_half [lindex $feed 3]
lassign [lindex [lsort -real -index 1 [rects lna_well_feed polycont]] 0] x1 y1 x2 y2
set feed_gate_y [expr {($y1 + $y2) / 2}]
puts "layout: devices drawn, segment ends at $segment_end um, feed half width $feed_half um"

# Join the feed switch's gate contacts into one bar at each end
load lna_well_feed
join_gates $feed_columns $feed_gate_y
join_gates $feed_columns [expr {-$feed_gate_y}]
save
load lna_well

# Give each string position its x
proc position_x {index} {
    return [expr {$index * $::segment_pitch}]
}

# Find the nets at the top and bottom of a segment from its number
proc segment_nets {number} {
    set low [expr {$number == 1 ? "vss" : "tap[expr {$number - 1}]"}]
    set high [expr {$number == 15 ? "feed" : "tap$number"}]
    # Odd segments rise from bottom to top, even ones fall
    if {$number % 2} {return [list $high $low]}
    return [list $low $high]
}

# Place the string
set string_top $segment_end
set track_y [dict create top [list [expr {$pad_low + 0.70}] [expr {$pad_low + 1.55}]]]
dict set track_y bottom [lmap y [dict get $track_y top] {expr {-$y}}]
set ends {}
set index 0
foreach name $string {
    set x [position_x $index]
    place $segment $x 0
    if {$name eq "dummy"} {
        lappend ends [list $x dummy dummy]
    } else {
        lappend ends [list $x {*}[segment_nets [string range $name 1 end]]]
    }
    incr index
}
puts "layout: string of [llength $string] segments at a pitch of $segment_pitch um"

# Lay out the rows from the bottom
set ring_bottom [expr {-$string_top - $string_ring_gap}]
set strip [expr {$string_top + $string_ring_gap}]
set strips [list $strip]
set rows {}
set y [expr {$strip + $tap_width}]
foreach row $tree row_buses $buses {
    set bus_y {}
    for {set level 0} {$level < [llength $row_buses]} {incr level} {
        lappend bus_y [expr {$y + $gap + 0.05 + $track_height / 2 + $level * $track_pitch}]
    }
    set gate_y [expr {[lindex $bus_y end] + $track_height / 2 + $gap + 0.25}]
    set lift [expr {$gate_y - [lindex [dict get $switch gate] 1]}]
    set device_top [expr {$lift + [lindex [dict get $switch drain] 2]}]
    set tracks [list [expr {$device_top + 0.13 + $gap + 0.05 + $track_height / 2}]]
    lappend tracks [expr {[lindex $tracks 0] + $track_pitch}]
    lappend rows [dict create switches $row buses $row_buses bus_y $bus_y gate_y $gate_y tracks $tracks]
    set y [expr {[lindex $tracks end] + $track_height / 2 + $gap + 0.05}]
    lappend strips $y
    set y [expr {$y + $tap_width}]
}
set ring_top [lindex $strips end]
set strips [lrange $strips 0 end-1]

# Place the first row under the taps and each later switch midway between its drivers
set switch_x [dict create]
set drain_x [dict create]
set row_index 0
foreach row $rows {
    set slot 0
    set placed {}
    foreach entry [dict get $row switches] {
        lassign $entry name gate source drain
        if {$row_index == 0} {
            set x [expr {($slot + 0.5) * $segment_pitch}]
        } elseif {[dict exists $drain_x $source]} {
            set xs [dict get $drain_x $source]
            set x [expr {([lindex $xs 0] + [lindex $xs 1]) / 2}]
        } else {
            # The release switch takes its source from its own row, so it sits beside the pair
            set x [expr {[tcl::mathfunc::max {*}$placed] + $segment_pitch}]
        }
        set x [grid $x]
        foreach other $placed {
            if {abs($other - $x) < $segment_pitch - 1e-6} {fail "switch $name at $x crowds another"}
        }
        lappend placed $x
        dict set switch_x $name $x
        incr slot
    }
    foreach entry [dict get $row switches] {
        lassign $entry name gate source drain
        dict lappend drain_x $drain [dict get $switch_x $name]
    }
    incr row_index
}

# Place the feed switch and the inverters in one column left of the string
set column_x [expr {-[lindex $segment 3] - $feed_gap - $feed_half}]
set ring_left [expr {$column_x - $feed_half - $ring_gap - $tap_width}]
set ring_right [expr {[position_x [expr {[llength $string] - 1}]] + [lindex $segment 3] + $string_ring_gap}]
set well_right [expr {$ring_left - $well_gap}]
set n_ring_right [expr {$well_right - $well_inset}]
set pmos_x [expr {$n_ring_right - $tap_width - $ring_gap - [lindex [dict get $inverter_p drain] 0] - 0.15}]
set n_ring_left [expr {$pmos_x + [lindex [dict get $inverter_p source] 0] - 0.15 - $ring_gap - $tap_width}]
set well_left [expr {$n_ring_left - $well_inset}]
set en_x [expr {-[lindex $segment 3] - $feed_gap / 2}]
place $feed $column_x 0
puts "layout: feed switch at $column_x, inverters at $column_x and $pmos_x"

# Draw the p-tap ring on vss round the string and the NMOS, with a strip under each row
set ring_outer [list $ring_left [expr {$ring_bottom - $tap_width}] \
    [expr {$ring_right + $tap_width}] [expr {$ring_top + $tap_width}]]
tap_ring psd psc {*}$ring_outer $tap_width
foreach strip $strips {
    tap_strip psd psc $ring_left $strip [lindex $ring_outer 2] [expr {$strip + $tap_width}]
}

# Carry vss in metal 1 along the bottom of the ring
set vss_y [expr {$ring_bottom - $tap_width / 2}]
rect m1 $ring_left [expr {$vss_y - 0.2}] [lindex $ring_outer 2] [expr {$vss_y + 0.2}]
rect mcon [expr {$ring_left + 0.12}] [expr {$vss_y - 0.085}] \
    [expr {[lindex $ring_outer 2] - 0.12}] [expr {$vss_y + 0.085}]

# Draw the n-well for the PMOS with its n-tap ring on vdd, carried in metal 1 on its left side
set well_bottom [expr {[lindex $strips 0] + $tap_width}]
set well_top [lindex $ring_outer 3]
rect nwell $well_left $well_bottom $well_right $well_top
tap_ring nsd nsc $n_ring_left [expr {$well_bottom + $well_inset}] \
    $n_ring_right [expr {$well_top - $well_inset}] $tap_width
set vdd_x [expr {$n_ring_left + $tap_width / 2}]
rect m1 [expr {$vdd_x - 0.15}] [expr {$well_bottom + $well_inset}] \
    [expr {$vdd_x + 0.15}] [expr {$well_top - $well_inset}]
rect mcon [expr {$vdd_x - 0.085}] [expr {$well_bottom + $well_inset + 0.12}] \
    [expr {$vdd_x + 0.085}] [expr {$well_top - $well_inset - 0.12}]

# Tie both ends of the dummies, and the string's foot, to the ring in li
foreach end $ends {
    lassign $end x top bottom
    set half [lindex $segment 3]
    if {$top eq "dummy"} {
        rect li [expr {$x - $half}] $string_top [expr {$x + $half}] [lindex $strips 0]
    }
    if {$bottom in {dummy vss}} {
        rect li [expr {$x - $half}] $ring_bottom [expr {$x + $half}] [expr {-$string_top}]
    }
    # Return the string's current straight into the vss metal, where vss is labelled, so that
    # code 0 sees no drop along the ring
    if {$bottom eq "vss"} {
        rect m1 [expr {$x - 0.65}] [expr {$vss_y - 0.15}] [expr {$x + 0.65}] [expr {-$pad_low}]
        set foot_x $x
    }
}

# Give each net its track at the string's ends
proc half_of {net} {
    if {$net eq "feed"} {return 1}
    if {$net eq "vss"} {return 0}
    return [expr {[string range $net 3 end] >= 8}]
}

# Land the segment ends on their tracks
set string_end [dict create]
foreach end $ends {
    lassign $end x top bottom
    if {$top eq "dummy"} continue
    foreach net [list $top $bottom] side {top bottom} {
        set y [lindex [dict get $track_y $side] [half_of $net]]
        via_enclosed $x $y {{via1 1.00 0.32}}
        span $y $net [expr {$x - 0.55}] [expr {$x + 0.55}]
        dict set string_end $net $side
    }
}

# Lead the feed from the inner columns of its switch up beside the string to its track
set feed_y [expr {$pad_low - 0.10}]
set replica_y [expr {-$feed_y}]
set feed_track [lindex [dict get $track_y top] 1]
foreach column $feed_columns number {0 1 2 3 4} {
    set x [expr {$column_x + $column}]
    if {$number % 2} {
        along $x $feed_y via1
        span $feed_y feed [expr {$x - 0.3}] [expr {$x + 0.3}]
    } else {
        along $x $replica_y via1
        span $replica_y replica [expr {$x - 0.3}] [expr {$x + 0.3}]
    }
}
span $feed_y feed $en_x [expr {$en_x + 0.2}]
rect m2 [expr {$en_x - 0.2}] [expr {$feed_y - $track_height / 2}] \
    [expr {$en_x + 0.2}] [expr {$feed_track + $track_height / 2}]
span $feed_track feed [expr {$en_x - 0.2}] $en_x

# Draw the tree
set row_index 0
foreach row $rows {
    set gate_y [dict get $row gate_y]
    set lift [expr {$gate_y - [lindex [dict get $switch gate] 1]}]
    set tracks [dict get $row tracks]
    set bus_y [dict get $row bus_y]
    foreach entry [dict get $row switches] {
        lassign $entry name gate source drain
        set x [dict get $switch_x $name]
        place [list [dict get $switch cell]] $x $lift

        # Drop the gate to its bus
        set gate_x [expr {$x + [lindex [dict get $switch gate] 0]}]
        set y_bus [lindex $bus_y [lsearch [dict get $row buses] $gate]]
        rect m1 [expr {$gate_x - 0.15}] [expr {$y_bus - 0.16}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.115}]
        across $gate_x $y_bus via1
        span $y_bus $gate [expr {$gate_x - 0.3}] [expr {$gate_x + 0.3}]

        # Lift the drain to its track
        lassign [dict get $switch drain] column y1 y2
        set drain_x [expr {$x + $column}]
        set y_track [lindex $tracks [expr {$drain in $return_nets}]]
        rect m1 [expr {$drain_x - 0.115}] [expr {$lift + $y2 - 0.1}] \
            [expr {$drain_x + 0.115}] [expr {$y_track + 0.16}]
        across $drain_x $y_track via1
        span $y_track $drain [expr {$drain_x - 0.3}] [expr {$drain_x + 0.3}]

        # Rise to the source from the track that carries it
        lassign [dict get $switch source] column y1 y2
        set source_x [expr {$x + $column}]
        set source_y [expr {$lift + ($y1 + $y2) / 2}]
        along $source_x $source_y {via1 via2}
        if {$row_index == 0} {
            set side [dict get $string_end $source]
            set y_from [lindex [dict get $track_y $side] [half_of $source]]
        } elseif {$name eq "release"} {
            set y_from [lindex $tracks [expr {$source in $return_nets}]]
        } else {
            set below [lindex $rows [expr {$row_index - 1}]]
            set y_from [lindex [dict get $below tracks] [expr {$source in $return_nets}]]
        }
        riser $source_x $y_from $source_y
        across $source_x $y_from via2
        span $y_from $source [expr {$source_x - 0.36}] [expr {$source_x + 0.36}]
    }
    incr row_index
}
puts "layout: tree of [dict size $switch_x] switches in [llength $rows] rows"

# Draw each code inverter at the left end of the row that its code drives
foreach row $rows bit $inverters {
    set gate_y [dict get $row gate_y]
    set bus_y [dict get $row bus_y]
    set buses_here [dict get $row buses]
    foreach device [list $inverter_n $inverter_p] x [list $column_x $pmos_x] \
            tie [list [expr {$ring_left + $tap_width}] [expr {$n_ring_left + $tap_width}]] {
        set lift [expr {$gate_y - [lindex [dict get $device gate] 1]}]
        place [list [dict get $device cell]] $x $lift

        # Drop the gate to the code bus
        set gate_x [expr {$x + [lindex [dict get $device gate] 0]}]
        set y_bus [lindex $bus_y [lsearch $buses_here $bit]]
        rect m1 [expr {$gate_x - 0.15}] [expr {$y_bus - 0.16}] [expr {$gate_x + 0.15}] [expr {$gate_y + 0.115}]
        across $gate_x $y_bus via1
        span $y_bus $bit [expr {$gate_x - 0.3}] [expr {$gate_x + 0.3}]

        # Take the drain above the channel and down to the inverted bus in metal 3
        lassign [dict get $device drain] column y1 y2
        set drain_x [expr {$x + $column}]
        set stack_y [expr {$lift + $y2 + 0.05}]
        rect m1 [expr {$drain_x - 0.115}] [expr {$lift + $y2 - 0.1}] [expr {$drain_x + 0.115}] $stack_y
        along $drain_x $stack_y {via1 via2}
        set y_bus [lindex $bus_y [lsearch $buses_here ${bit}_n]]
        riser $drain_x $y_bus $stack_y
        across $drain_x $y_bus via2
        span $y_bus ${bit}_n [expr {$drain_x - 0.36}] [expr {$drain_x + 0.36}]

        # Tie the source to its ring in li
        lassign [dict get $device source] column y1 y2
        rect li $tie [expr {$lift + $y1}] [expr {$x + $column + 0.085}] [expr {$lift + $y2}]
    }
}

# Bring en down from its bus to the feed switch's lower gate bar
set en_row [lindex $rows end]
set en_bus [lindex [dict get $en_row bus_y] [lsearch [dict get $en_row buses] en]]
set en_low $feed_gate_y
rect m1 [expr {$column_x + [lindex $feed_columns end] - 0.3}] [expr {$en_low - 0.115}] \
    [expr {$en_x + 0.13}] [expr {$en_low + 0.115}]
along $en_x $en_low {via1 via2}
riser $en_x $en_low $en_bus
across $en_x $en_bus via2
span $en_bus en [expr {$en_x - 0.36}] [expr {$en_x + 0.36}]

# Paint the tracks and buses, and check that no two nets meet on one
set painted {}
dict for {key reach} $spans {
    lassign $key y net
    lassign $reach from to
    foreach other $painted {
        lassign $other other_y other_net other_from other_to
        if {abs($other_y - $y) < $track_height + 0.14 && $other_net ne $net
                && $from < $other_to + $gap && $other_from < $to + $gap} {
            fail "$net and $other_net meet at y $y"
        }
    }
    lappend painted [list $y $net $from $to]
    rect m2 $from [expr {$y - $track_height / 2}] $to [expr {$y + $track_height / 2}]
    set label_at($net) [list m2 [expr {($from + $to) / 2}] $y]
}

# Label the ports in the schematic's order
foreach bit $inverters {
    foreach item $painted {
        lassign $item y net from to
        if {$net eq $bit} {set label_at($bit) [list m2 [expr {$from + 0.3}] $y]}
    }
}
set label_at(vdd) [list m1 $vdd_x [expr {($well_bottom + $well_top) / 2}]]
set label_at(vss) [list m1 $foot_x $vss_y]
set index 1
foreach port $ports {
    if {![info exists label_at($port)]} {fail "port $port has no label"}
    port_label $port {*}$label_at($port) $index
    incr index
}

# Write the layout
write_cell lna_well
