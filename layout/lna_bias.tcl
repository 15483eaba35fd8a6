# lna_bias layout

# Sizes: kit device, fingers a unit cell, finger width and length in um
set sizes {
    mirror   pfet_01v8       2  12.0  1.5
    string   pfet_01v8       1  12.0  1.5
    feed     pfet_01v8       2  12.0  1.0
    servo    pfet_01v8       1  10.0  0.5
    pair     nfet_01v8       1   2.5  2.0
    diode    nfet_01v8       1   2.0  2.0
    pull     nfet_01v8       6   2.0  2.0
    copy     nfet_01v8       1   2.0  0.15
    cascode  nfet_01v8_lvt   2   3.3  0.15
    switch   nfet_01v8       1   1.0  0.15
    small    nfet_01v8       1   0.42 0.15
    inverter pfet_01v8       1   0.84 0.15
    pullup   pfet_01v8       1   0.42 8.0
    inject   pfet_01v8_lvt   4  12.0  3.0
    match    nfet_01v8_lvt   4   5.0  2.0
}

# Resistors: kit width, segments of a snake, segment length in um, end nets
# Magic extracts a snake shorter than its segments' sum by a fraction of a micron at each bend, so
# each segment is set for the schematic's length: 35.4, 210, 75, 7 and 100 um.
set resistors {
    xrb      1p41  5  7.58  nr vss
    xrtop    0p35 29  7.26  top ref
    xrref    0p35 11  7.08  ref vss
    xrc      0p35  1  7.0   gcas gin
    xrdivide 0p35 13  7.89  replica half
    xrhalf   0p35 13  7.89  half vss
}

# Units as device, gate, net of the even columns, net of the odd columns
# A unit whose nets are all the row's tap net is a dummy.
set mirror_unit(T) {mirror pg vdd gtail}
set mirror_unit(G) {mirror pg vdd gin}
set mirror_unit(A) {mirror pg vdd nb}
set mirror_unit(B) {mirror pg vdd pg}
set mirror_unit(Z) {mirror pg vdd top}
set mirror_unit(C) {mirror pg vdd common}
set mirror_unit(s) {string vdd vdd vdd}
set mirror_unit(d) {mirror vdd vdd vdd}

# Lay the mirror units out in four rows, the second pair mirroring the first about the centre
# of the array, so that every device of two or more units shares its centroid with the others.
# xpz and xptail stand at mirrored places. Dummies hold the places of the old string feed, so
# that the other units keep theirs.
set mirror_rows {
    {d T T G T d T T T G T d}
    {d T T G Z A B d T T T d}
    {d T T T s B A C G T T d}
    {d T G T T T d T G T T d}
}

# Rows from the bottom of each stack
# Each row has its tap net and its units, and its gate nets go to the buses above and below it.
# A row on the left stack leads its nets right into the channel, one on the right stack left.
set left {}
foreach pattern $mirror_rows {
    set units {}
    foreach letter $pattern {lappend units $mirror_unit($letter)}
    lappend left [dict create tap vdd units $units]
}
lappend left [dict create tap vdd units [list \
    {feed vdd vdd vdd} {feed low vdd gcas} {feed low vdd low} {feed low vdd gcas} {feed low vdd gcas} \
    {feed low vdd low} {feed low vdd low} {feed low vdd gcas} {feed low vdd gcas} {feed low vdd low} \
    {feed low vdd gcas} {feed vdd vdd vdd}]]
lappend left [dict create tap common units [list \
    {servo common common common} {servo half common sense} {servo ref common mirror} \
    {servo ref common mirror} {servo half common sense} {servo common common common}]]
lappend left [dict create tap vss units [list \
    {pair vss vss vss} {pair nb nr pg} {pair nb nr pg} {pair nb vss nb} {pair nb nr pg} {pair nb nr pg} \
    {pair vss vss vss}]]
lappend left [dict create tap vss units [list \
    {diode vss vss vss} {pull mirror vss gin} {diode mirror vss mirror} {pull mirror vss gin} \
    {pull mirror vss gin} {diode vss vss vss}]]
lappend left [dict create tap vss units [list {pair nb vss low} {diode top vss top}]]
lappend left [dict create tap vss units [list {match hold replica hold} {match hold copy push}]]
lappend left [dict create tap vdd units [list {inject push vdd hold} {inject push vdd push}]]
lappend left [dict create tap vdd units [list {pullup enb vdd kick}]]
lappend left [dict create tap vdd units [list {inverter en vdd push}]]

# The tail copy's row takes the tails' tracks, pads and source stack
set right [list [dict create tap vss units [list {copy gtail vss replica}] tail 1]]
foreach device {
    {cascode gcas gtail replica_drain} {diode sense vss sense} {switch nb vss arm}
    {switch enb vss gin} {switch enb vss gcas} {small arm vss pg} {small en vss enb}
    {small enb vss nb} {small enb vss arm} {small enb vss mirror}
    {switch hold vss kick} {small kick vss push}
    {small enb vss hold} {small enb vss kick}
} {
    lappend right [dict create tap vss units [list $device]]
}
foreach device {
    {pullup enb vdd arm} {inverter en vdd enb} {inverter en vdd low} {inverter en vdd pg}
} {
    lappend right [dict create tap vdd units [list $device]]
}

# Channel nets from the left, with their trunk widths
# A trunk under 0.45 um holds no via3 cut.
set trunks {
    common 0.5  sense 0.5  mirror 0.5  half 0.5  low 0.5  top 0.5  nb 0.5  pg 0.5  gin 0.6
    gcas 0.6  gtail 0.8  replica 0.8  vdd 1.2  vss 1.2  nr 0.5  ref 0.5  replica_drain 0.6
    arm 0.5  enb 0.5  en 0.5  push 0.5  hold 0.5  copy 0.5  kick 0.5
}

set ports {gin gcas gtail replica replica_drain en vdd vss}

# Spacings in um
set tap_width 0.41
set tap_gap 0.27
set ring_gap 0.30
set resistor_gap 0.60
set track_gap 0.32
set track_most 1.0
set row_gap 1.20
set well_gap 1.80
set trunk_gap 0.40
set channel_gap 2.6
set segment_space 0.49
set nwell_over 0.18

# The core's tail row, three tracks over 2 um fingers, of which the copy uses the top two, each
# column on a pad of two via1 cuts, and the source track rising through a via2 and via3 stack
set tail_tracks 3
set tail_track_most 0.36
set tail_track_gap 0.30
set tail_pad {0.64 0.06}
set tail_stack {0.78 0.86}

source [file join [file dirname [info script]] procs.tcl]

# Start from an empty folder, since Magic would load and draw over cells left by an earlier run
puts "layout: drawing lna_bias"
file delete -force build/layout/lna_bias build/layout/lna_bias.gds
file mkdir build/layout/lna_bias
cd build/layout/lna_bias
load lna_bias

proc size_of {device} {
    foreach {name model fingers width length} $::sizes {
        if {$name eq $device} {return [list $model $fingers $width $length]}
    }
    fail "no size for $device"
}

# Draw each unit cell once
# Every finger is contacted at both ends, and the pads of each end are joined by one metal 1 bar.
set drawn [dict create]
proc unit_cell {device} {
    global drawn
    if {[dict exists $drawn $device]} {return [dict get $drawn $device]}
    lassign [size_of $device] model nf w l

    # Draw the tail copy as the core draws a tail unit, both columns in full metal 1
    if {$device eq "copy"} {
        set info [draw_unit lna_bias_copy $model $nf $w $l 1 1]
        load lna_bias
        set info [dict merge $info [dict create pad [dict get $info bar] pfet 0]]
        dict set drawn $device $info
        return $info
    }
    set cell lna_bias_$device
    set params [dict create w $w l $l nf $nf guard 0 topc 1 botc 1 min_allc 0]
    lassign [device $cell $model $params] name x1 y1 x2 y2
    set over [expr {[string match pfet* $model] ? $::nwell_over : 0.0}]
    set pitch [grid [expr {($x2 - $x1 - 2 * $over - 0.29) / $nf}]]
    set poly_top [expr {$y2 - ($over > 0 ? 0.015 : 0.0)}]
    set pad [grid [expr {$poly_top - 0.165}]]
    set pad_half [expr {max($l / 2 - 0.02, 0.145)}]
    set first [expr {-($nf - 1) / 2.0 * $pitch}]
    load $cell
    foreach side {1 -1} {
        set y [expr {$side * $pad}]
        if {$nf > 1} {
            rect poly [expr {$first - $pad_half}] [expr {$y - 0.165}] [expr {-$first + $pad_half}] [expr {$y + 0.165}]
            rect li [expr {$first - $pad_half}] [expr {$y - 0.085}] [expr {-$first + $pad_half}] [expr {$y + 0.085}]
        }
        rect m1 [expr {$first - $pad_half}] [expr {$y - 0.13}] [expr {-$first + $pad_half}] [expr {$y + 0.13}]
    }
    save
    load lna_bias
    set info [dict create cell $cell nf $nf w $w l $l half [expr {($x2 - $x1) / 2}] top $y2 \
        pitch $pitch pad $pad pfet [expr {$over > 0}]]
    dict set drawn $device $info
    return $info
}

# Give each column of a unit its x and its net
proc columns {info unit centre} {
    lassign $unit device gate even odd
    set nf [dict get $info nf]
    set result {}
    for {set index 0} {$index <= $nf} {incr index} {
        set net [expr {$index % 2 ? $odd : $even}]
        lappend result [list [grid [expr {$centre + ($index - $nf / 2.0) * [dict get $info pitch]}]] $net $index]
    }
    return $result
}

# Plan a row about its own centre: unit and tap places, ring, tracks and buses
proc plan_row {spec} {
    global tap_width tap_gap ring_gap track_gap track_most
    set tap [dict get $spec tap]
    set infos {}
    set x 0.0
    set taps [list $x]
    set centres {}
    set top 0.0
    set pad 0.0
    set narrowest 1e9
    set pfet 0
    set tracks {}
    set gates {}
    foreach unit [dict get $spec units] {
        lassign $unit device gate even odd
        set info [unit_cell $device]
        lappend infos $info
        set x [expr {$x + $tap_width / 2 + $tap_gap + [dict get $info half]}]
        lappend centres $x
        set x [expr {$x + [dict get $info half] + $tap_gap + $tap_width / 2}]
        lappend taps $x
        set top [expr {max($top, [dict get $info top])}]
        set pfet [expr {$pfet || [dict get $info pfet]}]
        if {$gate eq $tap} continue
        set narrowest [expr {min($narrowest, [dict get $info w])}]
        set pad [expr {max($pad, [dict get $info pad])}]
        if {$gate ni $gates} {lappend gates $gate}
        foreach column [columns $info $unit 0] {
            lassign $column cx net index
            set edge [expr {$index == 0 || $index == [dict get $info nf]}]
            if {$net eq $tap && $edge} continue
            if {$net ni $tracks} {lappend tracks $net}
        }
    }
    if {[llength $gates] > 2} {fail "row with gates $gates has more than two gate nets"}
    set shift [expr {-$x / 2}]
    set taps [lmap t $taps {grid [expr {$t + $shift}]}]
    set centres [lmap t $centres {grid [expr {$t + $shift}]}]
    set ring [grid [expr {$top + $ring_gap + $tap_width / 2}]]

    # Spread the tracks over the narrowest finger
    set count [llength $tracks]
    set reach [expr {$narrowest - 0.12}]
    set height [expr {$count ? min($track_most, ($reach - ($count - 1) * $track_gap) / $count) : 0}]
    if {$count && $height < 0.26} {fail "fingers of $narrowest um leave no room for tracks $tracks"}
    set height [expr {floor($height * 100) / 100.0}]
    set pitch [expr {$count > 1 ? ($reach - $height) / ($count - 1) : 0}]
    set track_y {}
    for {set level 0} {$level < $count} {incr level} {
        lappend track_y [grid [expr {(($count - 1) / 2.0 - $level) * $pitch}]]
    }
    set buses [list [lindex $gates 0] [lindex $gates end]]

    # Space the copy's tracks as the core spaces the tails'
    if {[dict exists $spec tail]} {
        global tail_tracks tail_track_most tail_track_gap
        set height [expr {min($tail_track_most, ($reach - ($tail_tracks - 1) * $tail_track_gap) / $tail_tracks)}]
        set height [grid $height]
        set pitch [expr {($reach - $height) / ($tail_tracks - 1)}]
        set tracks [list [lindex $tracks 0] $tap]
        set track_y [list [grid $pitch] 0.0]
    }
    return [dict merge $spec [dict create infos $infos centres $centres taps $taps ring $ring \
        outer [expr {$ring + $tap_width / 2}] tracks $tracks track_y $track_y track_height $height \
        buses $buses pad $pad pfet $pfet]]
}

# Plan a resistor row, a snake of equal segments in a tap ring
proc plan_resistor {name kind segments segment ends} {
    global ring_gap resistor_gap tap_width
    set cell lna_bias_$name
    lassign [device $cell res_high_po_$kind \
        [dict create l $segment nx $segments snake 1 guard 0]] cell x1 y1 x2 y2
    load lna_bias
    set width [dict get {0p35 0.35 1p41 1.41} $kind]
    set pitch [expr {$width + 0.48}]
    set end_x [expr {($segments - 1) / 2.0 * $pitch}]
    set end_y [grid [expr {$y2 - 1.08}]]
    set half [expr {$x2 + $resistor_gap + $tap_width / 2}]
    set ring [grid [expr {$y2 + $resistor_gap + $tap_width / 2}]]
    return [dict create tap vss resistor $cell width $width segments $segments ends $ends pins [list [list -$end_x -$end_y] \
        [list $end_x [expr {$segments % 2 ? $end_y : -$end_y}]]] taps [list -$half $half] \
        ring $ring outer [expr {$ring + $tap_width / 2}] tracks {} track_y {} track_height 0 \
        buses {} units {} infos {} centres {} pfet 0]
}

# Plan the copy of the well string, fifteen separate segments joined in metal 1 between dummies
# Each segment keeps its own end contacts, like the well string's, so the copy has the same share
# of contact resistance.
proc plan_chain {name segment count} {
    global ring_gap resistor_gap tap_width segment_space
    lassign [device lna_bias_segment res_high_po_1p41 [dict create l $segment guard 0]] cell x1 y1 x2 y2
    load lna_bias
    set pitch [grid [expr {$x2 - $x1 + $segment_space}]]
    set contacts [lsort -real -index 1 [rects lna_bias_segment xpolycontact]]
    lassign [lindex $contacts end] cx1 cy1 cx2 cy2
    set end_y [grid [expr {($cy1 + $cy2) / 2}]]
    set places [expr {$count + 2}]
    set first [expr {-($places - 1) / 2.0 * $pitch}]

    # Place the segments and join them at alternate ends, the first one's foot left free
    load lna_bias_$name
    for {set index 0} {$index < $places} {incr index} {
        place [list $cell] [expr {$first + $index * $pitch}] 0
    }
    for {set number 1} {$number < $count} {incr number} {
        set y [expr {$number % 2 ? $end_y : -$end_y}]
        set x [expr {$first + $number * $pitch}]
        rect m1 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + $pitch + 0.3}] [expr {$y + 0.2}]
    }
    save
    load lna_bias
    set last [expr {$first + $count * $pitch}]
    set half [expr {-$first + $x2 + $resistor_gap + $tap_width / 2}]
    set ring [grid [expr {$y2 + $resistor_gap + $tap_width / 2}]]
    return [dict create tap vss resistor lna_bias_$name width 1.41 segments 1 ends {vss copy} \
        pins [list [list [expr {$first + $pitch}] -$end_y] [list $last $end_y]] \
        dummies [list [expr {$first}] [expr {-$first}]] dummy_half [expr {$x2 - 0.1}] end_y $end_y \
        taps [list -$half $half] ring $ring outer [expr {$ring + $tap_width / 2}] tracks {} track_y {} \
        track_height 0 buses {} units {} infos {} centres {} pfet 0]
}

set left_rows [lmap spec $left {plan_row $spec}]
lappend left_rows [plan_chain xcopy 2.7 15]
set right_rows [lmap spec $right {plan_row $spec}]
foreach {name kind segments segment a b} $resistors {
    lappend right_rows [plan_resistor $name $kind $segments $segment [list $a $b]]
}

# Place the trunks of the channel
set x 0.0
set trunk_x [dict create]
set trunk_width [dict create]
foreach {net width} $trunks {
    dict set trunk_x $net [grid [expr {$x + $width / 2}]]
    dict set trunk_width $net $width
    set x [expr {$x + $width + $trunk_gap}]
}
set channel [expr {$x - $trunk_gap}]
dict for {net value} $trunk_x {
    dict set trunk_x $net [grid [expr {$value - $channel / 2}]]
}
set channel_left [expr {-$channel / 2 - $channel_gap}]
set channel_right [expr {$channel / 2 + $channel_gap}]

# Stack each side's rows, and shift each row so that its ring meets the channel
# Rows that both sit in an n-well keep the wider gap between wells.
proc stack {rows side} {
    global row_gap well_gap channel_left channel_right
    set y 0.0
    set placed {}
    set first 1
    set below_well 0
    foreach spec $rows {
        set outer [dict get $spec outer]
        set well [expr {[dict get $spec pfet] || [dict get $spec tap] ne "vss"}]
        if {!$first} {set y [expr {$y + ($well && $below_well ? $well_gap : $row_gap)}]}
        set below_well $well
        set y [expr {$y + $outer}]
        set edge [expr {[lindex [dict get $spec taps] end] + 0.205}]
        if {$side eq "left"} {
            set x0 [expr {$channel_left - $edge}]
        } else {
            set x0 [expr {$channel_right + $edge}]
        }
        lappend placed [dict merge $spec [dict create x0 [grid $x0] y0 [grid $y] side $side]]
        set y [expr {$y + $outer}]
        set first 0
    }
    return $placed
}
set rows [concat [stack $left_rows left] [stack $right_rows right]]

# Note where each net meets its trunk, and check that no two leads in the channel meet
# Rows on the left lead their nets into the channel in metal 2, rows on the right in metal 4,
# so that the two sides never cross. A right row's metal 2 steps up beside its ring, tracks
# nearer the ring than buses, since a bus may sit closer to a track than metal 3 may. A ring's
# lead runs alone in the gap under its row, so its step is wide enough for three cuts.
set reach [dict create]
set leads {}
proc lead {row net y height {kind track}} {
    global reach leads trunk_x trunk_width channel_left channel_right
    if {![dict exists $trunk_x $net]} {fail "net $net has no trunk"}
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2}]
    set bottom [expr {$y - $height / 2}]
    set top [expr {$y + $height / 2}]
    if {[dict get $row side] eq "left"} {
        set layer m2
        set from [expr {[dict get $row x0] + [lindex [dict get $row taps] end]}]
        set to [expr {$x + $half}]
        set pad [expr {max($height, 0.4)}]
        rect m2 $from $bottom $to $top
        rect m2 [expr {$x - $half}] [expr {$y - $pad / 2 - 0.03}] [expr {$x + $half}] [expr {$y + $pad / 2 + 0.03}]
        via_array $x $y [expr {2 * $half - 0.1}] $pad {via2}
    } else {
        set layer m4
        set step [dict get {bus 1.7 track 0.7 ring 1.2} $kind]
        set step [expr {$channel_right - $step}]
        set wide [expr {$kind eq "ring" ? 0.8 : 0.3}]
        set pad [expr {max($height, 0.4)}]
        rect m2 [expr {$step - $wide}] $bottom [expr {[dict get $row x0] + [lindex [dict get $row taps] 0]}] $top
        rect m3 [expr {$step - $wide}] [expr {$y - $pad / 2 - 0.03}] [expr {$step + $wide}] [expr {$y + $pad / 2 + 0.03}]
        foreach layer {m2 m4} {
            rect $layer [expr {$step - $wide}] [expr {$y - $pad / 2 - 0.01}] [expr {$step + $wide}] [expr {$y + $pad / 2 + 0.01}]
        }
        via_array $step $y [expr {2 * $wide - 0.2}] $pad {via2 via3}
        set from [expr {$x - $half}]
        set to [expr {$step + $wide}]
        rect m4 $from $bottom $to $top
        rect m4 [expr {$x - $half}] [expr {$y - $pad / 2 - 0.01}] [expr {$x + $half}] [expr {$y + $pad / 2 + 0.01}]
        via_array $x $y [expr {2 * $half - 0.1}] $pad {via3}
    }
    foreach other $leads {
        lassign $other other_net other_layer other_bottom other_top other_from other_to
        set space [expr {$layer eq "m2" ? 0.14 : 0.3}]
        if {$other_net ne $net && $other_layer eq $layer && $bottom < $other_top + $space - 1e-6
                && $other_bottom < $top + $space - 1e-6 && $from < $other_to + $space && $other_from < $to + $space} {
            fail "lead of $net at y $y meets the lead of $other_net"
        }
    }
    lappend leads [list $net $layer $bottom $top $from $to]
    set low [expr {$y - max($height, 0.4) / 2 - 0.06}]
    set high [expr {$y + max($height, 0.4) / 2 + 0.06}]
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] other_low other_high
        dict set reach $net [list [expr {min($low, $other_low)}] [expr {max($high, $other_high)}]]
    } else {
        dict set reach $net [list $low $high]
    }
}

# Draw the tap ring of a row, with taps between its units, in metal 1 over its contacts
proc ring {row} {
    global tap_width nwell_over
    set x0 [dict get $row x0]
    set y0 [dict get $row y0]
    set ring [dict get $row ring]
    set taps [dict get $row taps]
    set diffusion [expr {[dict get $row tap] eq "vss" ? "psd" : "nsd"}]
    set contact [expr {[dict get $row tap] eq "vss" ? "psc" : "nsc"}]
    set half [expr {$tap_width / 2}]
    set left [expr {$x0 + [lindex $taps 0]}]
    set right [expr {$x0 + [lindex $taps end]}]
    set columns [lmap t $taps {expr {$x0 + $t}}]
    if {[dict get $row resistor] ne ""} {set columns [list $left $right]}
    foreach x $columns {
        rect $diffusion [expr {$x - $half}] [expr {$y0 - $ring - $half}] [expr {$x + $half}] [expr {$y0 + $ring + $half}]
        rect li [expr {$x - $half}] [expr {$y0 - $ring - $half}] [expr {$x + $half}] [expr {$y0 + $ring + $half}]
        rect $contact [expr {$x - 0.085}] [expr {$y0 - $ring}] [expr {$x + 0.085}] [expr {$y0 + $ring}]
        rect mcon [expr {$x - 0.085}] [expr {$y0 - $ring}] [expr {$x + 0.085}] [expr {$y0 + $ring}]
        rect m1 [expr {$x - 0.15}] [expr {$y0 - $ring - 0.15}] [expr {$x + 0.15}] [expr {$y0 + $ring + 0.15}]
    }
    foreach side {1 -1} {
        set y [expr {$y0 + $side * $ring}]
        rect $diffusion [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]
        rect li [expr {$left - $half}] [expr {$y - $half}] [expr {$right + $half}] [expr {$y + $half}]
        rect $contact $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
        rect mcon $left [expr {$y - 0.085}] $right [expr {$y + 0.085}]
        rect m1 [expr {$left - 0.15}] [expr {$y - 0.15}] [expr {$right + 0.15}] [expr {$y + 0.15}]
    }
    if {[dict get $row pfet] || [dict get $row tap] ne "vss"} {
        set out [expr {$half + $nwell_over}]
        rect nwell [expr {$left - $out}] [expr {$y0 - $ring - $out}] [expr {$right + $out}] [expr {$y0 + $ring + $out}]
    }

    # Lead the ring to its trunk in the gap under the row
    set y [expr {$y0 - $ring}]
    set x [expr {[dict get $row side] eq "left" ? $right - 0.75 : $left + 0.75}]
    set y_lead [expr {$y0 - [dict get $row outer] - 0.6}]
    via_array $x $y 1.5 0.26 {via1}
    rect m2 [expr {$x - 0.75}] [expr {$y_lead - 0.205}] [expr {$x + 0.75}] $y
    lead $row [dict get $row tap] $y_lead 0.41 ring
}

# Land a column of the tail copy on its track through a pad like a tail column's
# A pad on the top track reaches past the track's top edge and grows down, one on the source
# track is centred on it.
proc tail_pad {row x net} {
    global tail_pad
    lassign $tail_pad height reach
    set level [lsearch [dict get $row tracks] $net]
    set y [expr {[dict get $row y0] + [lindex [dict get $row track_y] $level]}]
    if {$level == 0} {
        set top [expr {$y + [dict get $row track_height] / 2 + $reach}]
        set bottom [expr {$top - $height}]
    } else {
        set bottom [expr {$y - $height / 2}]
        set top [expr {$y + $height / 2}]
    }
    rect via1 [expr {$x - 0.13}] $bottom [expr {$x + 0.13}] $top
    puts [format "layout: tail copy %s column pad 0.26 x %.2f um, %d via1" $net $height \
        [cuts via1 0.26 $height]]
}

# Take the copy's source track up over the left tap, as the tails' track rises at their taps, and
# lead it in metal 4 of the stack's height to the vss trunk
# The stack sits low on the track, so that its metal 4 keeps clear of the drain's lead above.
proc source_stack {row y} {
    global tail_stack tail_pad reach leads trunk_x trunk_width
    lassign $tail_stack width height
    set net [dict get $row tap]
    set x [expr {[dict get $row x0] + [lindex [dict get $row taps] 0]}]
    set drain_bottom [expr {[dict get $row y0] + [lindex [dict get $row track_y] 0] \
        - [dict get $row track_height] / 2}]
    set top [expr {min($y + $height / 2, $drain_bottom - 0.35)}]
    set middle [expr {$top - $height / 2}]
    via_array $x $middle $width $height {via2 via3}

    # Fill between the stack and the source column's pad, which would leave a notch in m2
    set info [lindex [dict get $row infos] 0]
    set column [expr {[dict get $row x0] + [lindex [dict get $row centres] 0] - [dict get $info pitch] / 2}]
    set pad [lindex $tail_pad 0]
    rect m2 $x [expr {$y - $pad / 2}] [expr {$column + 0.13}] [expr {$y + $pad / 2}]
    set trunk [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2}]
    rect m4 [expr {$trunk - $half}] [expr {$middle - $height / 2}] $x [expr {$middle + $height / 2}]
    via_array $trunk $middle [expr {2 * $half - 0.1}] $height {via3}
    puts [format "layout: tail copy source stack %.2f x %.2f um, %d via2, %d via3, %d via3 at the trunk" \
        $width $height [cuts via2 $width $height] [cuts via3 $width $height] \
        [cuts via3 [expr {2 * $half - 0.1}] $height]]
    set bottom [expr {$middle - $height / 2}]
    set top [expr {$middle + $height / 2}]
    foreach other $leads {
        lassign $other other_net other_layer other_bottom other_top
        if {$other_net ne $net && $other_layer eq "m4" && $bottom < $other_top + 0.3 - 1e-6
                && $other_bottom < $top + 0.3 - 1e-6} {
            fail "copy source lead meets the lead of $other_net"
        }
    }
    lappend leads [list $net m4 $bottom $top [expr {$trunk - $half}] $x]
    lassign [dict get $reach $net] low high
    dict set reach $net [list [expr {min($low, $bottom - 0.06)}] [expr {max($high, $top + 0.06)}]]
}

foreach row $rows {
    if {![dict exists $row resistor]} {dict set row resistor ""}
    set x0 [dict get $row x0]
    set y0 [dict get $row y0]
    set tap [dict get $row tap]
    ring $row

    # Place a resistor and lead its ends out
    if {[dict get $row resistor] ne ""} {
        place [list [dict get $row resistor]] $x0 $y0

        # Tie both ends of each dummy to the ring in li
        if {[dict exists $row dummies]} {
            set half [dict get $row dummy_half]
            set ring_y [dict get $row ring]
            foreach dx [dict get $row dummies] {
                set x [expr {$x0 + $dx}]
                rect li [expr {$x - $half}] [expr {$y0 + [dict get $row end_y]}] [expr {$x + $half}] [expr {$y0 + $ring_y}]
                rect li [expr {$x - $half}] [expr {$y0 - $ring_y}] [expr {$x + $half}] [expr {$y0 - [dict get $row end_y]}]
            }
        }
        foreach pin [dict get $row pins] net [dict get $row ends] {
            lassign $pin px py
            if {[dict get $row segments] > 1} {
                set contact [expr {[dict get $row width] - 0.18}]
                via_array [expr {$x0 + $px}] [expr {$y0 + $py}] $contact 1.8 {mcon}
            }
            rect m1 [expr {$x0 + $px - 0.15}] [expr {$y0 + $py - 0.95}] [expr {$x0 + $px + 0.15}] [expr {$y0 + $py + 0.95}]
            via_array [expr {$x0 + $px}] [expr {$y0 + $py}] 0.26 0.32 {via1}
            if {[dict get $row side] eq "left"} {
                rect m2 [expr {$x0 + $px - 0.13}] [expr {$y0 + $py - 0.16}] \
                    [expr {$x0 + [lindex [dict get $row taps] end]}] [expr {$y0 + $py + 0.16}]
            } else {
                rect m2 [expr {$x0 + [lindex [dict get $row taps] 0]}] [expr {$y0 + $py - 0.16}] \
                    [expr {$x0 + $px + 0.13}] [expr {$y0 + $py + 0.16}]
            }
            lead $row $net [expr {$y0 + $py}] 0.32
        }
        continue
    }

    # Place the units
    set index 0
    foreach unit [dict get $row units] info [dict get $row infos] centre [dict get $row centres] {
        lassign $unit device gate even odd
        set x [expr {$x0 + $centre}]
        place [list [dict get $info cell]] $x $y0
        set tap_left [expr {$x0 + [lindex [dict get $row taps] $index]}]
        set tap_right [expr {$x0 + [lindex [dict get $row taps] [expr {$index + 1}]]}]
        incr index
        set half_width [expr {[dict get $info w] / 2}]

        # Tie a dummy wholly to the taps beside it
        if {$gate eq $tap} {
            rect li $tap_left [expr {$y0 - [dict get $info top]}] $tap_right [expr {$y0 + [dict get $info top]}]
            continue
        }

        # Tie the edge columns on the tap net to the taps, and drop the others onto their tracks
        foreach column [columns $info $unit $x] {
            lassign $column cx net number
            set edge_left [expr {$number == 0}]
            set edge_right [expr {$number == [dict get $info nf]}]
            if {[dict exists $row tail]} {
                tail_pad $row $cx $net
                continue
            }
            if {$net eq $tap && ($edge_left || $edge_right)} {
                set from [expr {$edge_left ? $tap_left : $cx}]
                set to [expr {$edge_left ? $cx : $tap_right}]
                rect li $from [expr {$y0 - $half_width + 0.1}] $to [expr {$y0 + $half_width - 0.1}]
                continue
            }
            set level [lsearch [dict get $row tracks] $net]
            set y [expr {$y0 + [lindex [dict get $row track_y] $level]}]
            via_array $cx $y 0.26 [expr {max([dict get $row track_height], 0.32)}] {via1}
        }

        # Join the gate to its buses
        lassign [dict get $row buses] top_net bottom_net
        foreach side {1 -1} bus [list $top_net $bottom_net] {
            if {$bus ne $gate} continue
            via_array $x [expr {$y0 + $side * [dict get $info pad]}] 0.32 0.26 {via1}
        }
    }

    # Paint the tracks and buses across the row and lead them to their trunks
    set left_end [expr {$x0 + [lindex [dict get $row taps] 0]}]
    set right_end [expr {$x0 + [lindex [dict get $row taps] end]}]
    foreach net [dict get $row tracks] offset [dict get $row track_y] {
        set y [expr {$y0 + $offset}]
        set height [dict get $row track_height]
        rect m2 $left_end [expr {$y - $height / 2}] $right_end [expr {$y + $height / 2}]
        if {[dict exists $row tail] && $net eq $tap} {
            source_stack $row $y
        } else {
            lead $row $net $y $height
        }
    }
    lassign [dict get $row buses] top_net bottom_net
    foreach side {1 -1} net [list $top_net $bottom_net] {
        set y [expr {$y0 + $side * ([dict get $row pad] + 0.22)}]
        set inner [expr {$y0 + $side * ([dict get $row pad] - 0.13)}]
        rect m2 $left_end [expr {min($inner, $y - 0.16)}] $right_end [expr {max($inner, $y + 0.16)}]
        lead $row $net $y 0.32 bus
    }
}

# Draw the trunks
dict for {net span} $reach {
    lassign $span low high
    set x [dict get $trunk_x $net]
    set half [expr {[dict get $trunk_width $net] / 2}]
    rect m3 [expr {$x - $half}] $low [expr {$x + $half}] $high
    set middle($net) [expr {($low + $high) / 2}]
}

# Label the ports in the schematic's order
set index 1
foreach port $ports {
    if {![info exists middle($port)]} {fail "port $port has no trunk"}
    port_label $port m3 [dict get $trunk_x $port] $middle($port) $index
    incr index
}

# Write the layout
write_cell lna_bias
