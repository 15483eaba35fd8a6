# lna_core layout

# Sizes: kit device, fingers, finger width and length in um
set sizes {
    pair     nfet_01v8      16  5.0  0.15
    replica  nfet_01v8       4  5.0  0.15
    tail     nfet_01v8       4  5.0  0.25
    cascode  nfet_01v8_lvt   8  5.0  0.15
    clamp    nfet_01v8       1  1.0  0.15
}
set dummy_fingers 2

# Units: device, gate, net of the even columns, net of the odd columns
# A unit whose nets are all the row's tap net is a dummy.
set M1  {pair ginp d1p inp}
set M3  {pair ginn d1n inn}
set MR  {replica gin gtail replica}
set DW  {replica well well well}
set MF1 {tail gtp vss inp}
set MF2 {tail gtn vss inn}
set DF  {tail vss vss vss}
set M2  {cascode gcasp d1p outp}
set M4  {cascode gcasn d1n outn}
set DC  {cascode vss vss vss}

# Rows from the bottom: tap net, units from the left, tracks from the top,
# gate buses as gate {top level, bottom level, side of the join}, nets led out sideways
set rows [list \
    clamps [dict create tap vss units [list \
        {clamp clamp vss gtp} {clamp clamp vss well} {clamp clamp vss gtn}] \
        tracks {{gtp well gtn}} buses {clamp {0 0 left}} out {}] \
    tails [dict create tap vss units [list $DF $MF1 $MF2 $MF2 $MF1 $DF] \
        tracks {inp inn} buses {gtp {0 1 left} gtn {1 0 right}} \
        out {inp left inn right}] \
    pair [dict create tap well units [list $DW $M1 $M3 $M3 $M1 $M3 $M1 $M1 $M3 $MR] \
        tracks {{d1p gtail} inp inn {d1n replica}} \
        buses {ginp {0 1 left} ginn {1 0 right} gin {0 1 right}} \
        out {inp left inn right gtail right replica right}] \
    cascodes [dict create tap vss units [list $DC $M2 $M4 $M4 $M2 $DC] \
        tracks {outp d1p d1n outn} buses {gcasp {0 1 left} gcasn {1 0 right}} \
        out {outp left outn right}] \
]
set isolated pair

set ports {outp outn inp inn gtp gtn ginp ginn gcasp gcasn gin gtail replica well clamp vdd vss}

# Spacings in um
set tap_w 0.41
set tap_gap 0.27
set ring_gap 0.30
set bus_w 0.40
set gap 0.30
set track_gap 0.30
set track_max 0.80
set row_gap 0.60
set nwell_w 1.60
set nwell_out 0.40

set rules $sky130::ruleset
set contact [dict get $rules contact_size]
set pad_half [expr {$contact / 2 + [dict get $rules poly_surround]}]
set column_end [expr {$contact + 2 * [dict get $rules diff_surround]}]

proc fail {message} {
    puts "layout: error: $message"
    exit 1
}

proc grid {v} {
    return [expr {round($v * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc size_of {device} {
    foreach {name model fingers w l} $::sizes {
        if {$name eq $device} {return [list $model $fingers $w $l]}
    }
    fail "no size for $device"
}

# Draw one unit cell with the kit's generator
proc draw_unit {cell model nf w l} {
    global pad_half contact column_end
    load $cell
    set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [dict create w $w l $l nf $nf guard 0]]
    # Contact every finger at both ends. Under 0.26 um the generator alternates the ends,
    # so ask for both and join the pads of each end into one bar.
    dict set p min_allc 0
    sky130::sky130_fd_pr__${model}_draw $p
    select top cell
    lassign [sky130::getbox] x1 y1 x2 y2
    set top [grid $y2]
    set pitch [grid [expr {($x2 - $x1 - $column_end) / $nf}]]
    set first [expr {-($nf - 1) / 2.0 * $pitch}]
    set last [expr {-$first}]
    foreach side {1 -1} {
        set yc [expr {$side * ($top - $pad_half)}]
        rect poly [expr {$first - $pad_half}] [expr {$yc - $pad_half}] \
            [expr {$last + $pad_half}] [expr {$yc + $pad_half}]
        rect li [expr {$first - $pad_half}] [expr {$yc - $contact / 2}] \
            [expr {$last + $pad_half}] [expr {$yc + $contact / 2}]
        rect m1 [expr {$first - 0.145}] [expr {$yc - 0.115}] \
            [expr {$last + 0.145}] [expr {$yc + 0.115}]
    }
    save
    return [dict create cell $cell nf $nf w $w l $l half [grid [expr {($x2 - $x1) / 2}]] \
        top $top pitch $pitch]
}

puts "layout: drawing lna_core"
file mkdir build/layout
cd build/layout

# Draw the unit cells
set cells [dict create]
foreach {row spec} $rows {
    set tap [dict get $spec tap]
    set count [dict create]
    foreach unit [dict get $spec units] {
        dict incr count $unit
    }
    set placed {}
    foreach unit [dict get $spec units] {
        lassign $unit device gate even odd
        lassign [size_of $device] model fingers w l
        if {$gate eq $tap && $even eq $tap && $odd eq $tap} {
            # The well dummy mirrors the replica at the other end of the pair row
            set nf $dummy_fingers
            if {$device eq "replica"} {set nf $fingers}
        } else {
            set copies [dict get $count $unit]
            if {$fingers % $copies} {fail "$fingers fingers of $device do not split into $copies units"}
            set nf [expr {$fingers / $copies}]
        }
        set cell lna_core_${device}_${nf}
        if {![dict exists $cells $cell]} {
            puts "layout: unit $cell, $nf fingers of $w x $l um, $model"
            dict set cells $cell [draw_unit $cell $model $nf $w $l]
        }
        lappend placed [dict merge [dict get $cells $cell] \
            [dict create gate $gate even $even odd $odd dummy [expr {$gate eq $tap}]]]
    }
    dict set rows $row units $placed
}

# Plan each row about its own centre
proc plan_row {spec} {
    global tap_w tap_gap ring_gap bus_w gap track_gap track_max isolated nwell_w
    set units [dict get $spec units]
    set x 0.0
    set taps [list $x]
    set xs {}
    set top 0.0
    set wmin 1e9
    foreach u $units {
        set x [expr {$x + $tap_w / 2 + $tap_gap + [dict get $u half]}]
        lappend xs $x
        set x [expr {$x + [dict get $u half] + $tap_gap + $tap_w / 2}]
        lappend taps $x
        set top [expr {max($top, [dict get $u top])}]
        if {![dict get $u dummy]} {set wmin [expr {min($wmin, [dict get $u w])}]}
    }
    set shift [expr {-$x / 2}]
    set taps [lmap t $taps {grid [expr {$t + $shift}]}]
    set xs [lmap t $xs {grid [expr {$t + $shift}]}]
    set ring [grid [expr {$top + $ring_gap + $tap_w / 2}]]
    set levels 0
    dict for {gate b} [dict get $spec buses] {
        set levels [expr {max($levels, [lindex $b 0] + 1, [lindex $b 1] + 1)}]
    }
    set bus_y {}
    for {set k 0} {$k < $levels} {incr k} {
        lappend bus_y [grid [expr {$ring + $tap_w / 2 + $gap + $bus_w / 2 + $k * ($bus_w + $gap)}]]
    }
    set outer [expr {[lindex $bus_y end] + $bus_w / 2 + $gap}]

    # Share the diffusion contact height between the tracks
    set nt [llength [dict get $spec tracks]]
    set th [expr {min($track_max, ($wmin - 0.12 - ($nt - 1) * $track_gap) / $nt)}]
    if {$th < 0.3} {fail "fingers of $wmin um leave no room for $nt tracks"}
    set th [grid $th]
    set tracks {}
    for {set k 0} {$k < $nt} {incr k} {
        lappend tracks [grid [expr {(($nt - 1) / 2.0 - $k) * ($th + $track_gap)}]]
    }

    # Count the joins on each side
    set slots 0
    foreach side {left right} {
        set n 0
        dict for {gate b} [dict get $spec buses] {
            if {[lindex $b 2] eq $side} {incr n}
        }
        set slots [expr {max($slots, $n)}]
    }
    set ring_x [expr {[lindex $taps end] + $tap_w / 2}]
    set joins {}
    for {set k 0} {$k < $slots} {incr k} {
        lappend joins [grid [expr {$ring_x + $gap + $bus_w / 2 + $k * ($bus_w + $gap)}]]
    }
    set edge [expr {$ring_x + $gap + $slots * ($bus_w + $gap)}]
    return [dict merge $spec [dict create xs $xs taps $taps ring $ring bus_y $bus_y \
        outer $outer tracks_y $tracks th $th joins $joins edge $edge]]
}

foreach {row spec} $rows {
    dict set rows $row [plan_row $spec]
}

# Grow the isolated row by the n-well ring
set spec [dict get $rows $isolated]
set well_x [grid [expr {[dict get $spec edge]}]]
set well_y [grid [expr {[dict get $spec outer]}]]
dict set rows $isolated outer [expr {$well_y + $nwell_w}]
dict set rows $isolated edge [expr {$well_x + $nwell_w}]

# Stack the rows
set y 0.0
set first 1
foreach {row spec} $rows {
    set outer [dict get $spec outer]
    if {!$first} {set y [expr {$y + $row_gap + $outer}]}
    dict set rows $row y0 [grid $y]
    set y [expr {$y + $outer}]
    set first 0
}

# Give each column its net and place
proc columns {u xc} {
    set nf [dict get $u nf]
    set p [dict get $u pitch]
    set cols {}
    for {set j 0} {$j <= $nf} {incr j} {
        set net [dict get $u [expr {$j % 2 ? "odd" : "even"}]]
        lappend cols [list [grid [expr {$xc + ($j - $nf / 2.0) * $p}]] $net $j]
    }
    return $cols
}

proc track_of {spec net} {
    set k 0
    foreach t [dict get $spec tracks] {
        if {$net in $t} {return $k}
        incr k
    }
    return -1
}

load lna_core
set spans {}

proc span {key x} {
    global spans
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set spans $key [list $x $x]
    }
}

set stubs {}
foreach {row spec} $rows {
    puts "layout: row $row at y [dict get $spec y0]"
    set y0 [dict get $spec y0]
    set tap [dict get $spec tap]
    set ring [dict get $spec ring]
    set taps [dict get $spec taps]
    set th [dict get $spec th]
    set half_tap [expr {$tap_w / 2}]

    # Place the units
    foreach u [dict get $spec units] xc [dict get $spec xs] {
        box values [grid $xc]um [grid $y0]um [grid $xc]um [grid $y0]um
        getcell [dict get $u cell] child 0 0
    }

    # Draw the tap ring and the taps between units
    set left [lindex $taps 0]
    set right [lindex $taps end]
    foreach t $taps {
        rect psd [expr {$t - $half_tap}] [expr {$y0 - $ring - $half_tap}] \
            [expr {$t + $half_tap}] [expr {$y0 + $ring + $half_tap}]
        rect li [expr {$t - $half_tap}] [expr {$y0 - $ring - $half_tap}] \
            [expr {$t + $half_tap}] [expr {$y0 + $ring + $half_tap}]
        rect psc [expr {$t - $contact / 2}] [expr {$y0 - $ring}] \
            [expr {$t + $contact / 2}] [expr {$y0 + $ring}]
    }
    foreach side {1 -1} {
        set yr [expr {$y0 + $side * $ring}]
        rect psd [expr {$left - $half_tap}] [expr {$yr - $half_tap}] \
            [expr {$right + $half_tap}] [expr {$yr + $half_tap}]
        rect li [expr {$left - $half_tap}] [expr {$yr - $half_tap}] \
            [expr {$right + $half_tap}] [expr {$yr + $half_tap}]
        rect psc $left [expr {$yr - $contact / 2}] $right [expr {$yr + $contact / 2}]
    }

    # Tie the dummies and the tap-net edge columns to the taps
    set i 0
    foreach u [dict get $spec units] xc [dict get $spec xs] {
        set tl [lindex $taps $i]
        set tr [lindex $taps [expr {$i + 1}]]
        set hw [expr {[dict get $u w] / 2}]
        if {[dict get $u dummy]} {
            rect li $tl [expr {$y0 - [dict get $u top]}] $tr [expr {$y0 + [dict get $u top]}]
        } else {
            foreach c [columns $u $xc] {
                lassign $c x net j
                if {$net ne $tap} continue
                if {$j == 0} {
                    rect li $tl [expr {$y0 - $hw + 0.1}] $x [expr {$y0 + $hw - 0.1}]
                } elseif {$j == [dict get $u nf]} {
                    rect li $x [expr {$y0 - $hw + 0.1}] $tr [expr {$y0 + $hw - 0.1}]
                } else {
                    fail "inner column of unit $i in row $row is on $tap"
                }
            }
        }
        incr i
    }

    # Drop the columns onto their tracks
    foreach u [dict get $spec units] xc [dict get $spec xs] {
        if {[dict get $u dummy]} continue
        foreach c [columns $u $xc] {
            lassign $c x net j
            if {$net eq $tap} continue
            set k [track_of $spec $net]
            if {$k < 0} {fail "no track for $net in row $row"}
            set yt [expr {$y0 + [lindex [dict get $spec tracks_y] $k]}]
            rect via1 [expr {$x - 0.13}] [expr {$yt - $th / 2}] [expr {$x + 0.13}] [expr {$yt + $th / 2}]
            span [list $row track $k $net] $x
        }
    }

    # Lead the gates to their buses at both ends
    foreach u [dict get $spec units] xc [dict get $spec xs] {
        if {[dict get $u dummy]} continue
        set gate [dict get $u gate]
        lassign [dict get $spec buses $gate] top_level bottom_level
        lappend stubs [list $row $xc]
        foreach side {1 -1} level [list $top_level $bottom_level] {
            set yb [expr {$y0 + $side * [lindex [dict get $spec bus_y] $level]}]
            set yg [expr {$y0 + $side * ([dict get $u top] - $pad_half)}]
            set ya [expr {$yg - $side * 0.115}]
            set yz [expr {$yb + $side * $bus_w / 2}]
            rect m1 [expr {$xc - 0.15}] [expr {min($ya, $yz)}] [expr {$xc + 0.15}] [expr {max($ya, $yz)}]
            rect via1 [expr {$xc - 0.15}] [expr {$yb - $bus_w / 2}] \
                [expr {$xc + 0.15}] [expr {$yb + $bus_w / 2}]
            span [list $row bus $side $level $gate] $xc
        }
    }

    # Join the top and bottom buses of each gate beside the ring
    set used {left 0 right 0}
    dict for {gate b} [dict get $spec buses] {
        lassign $b top_level bottom_level side
        set k [dict get $used $side]
        dict incr used $side
        set xj [lindex [dict get $spec joins] $k]
        if {$side eq "left"} {set xj [expr {-$xj}]}
        dict set rows $row join $gate $xj
        set yt [expr {$y0 + [lindex [dict get $spec bus_y] $top_level]}]
        set yb [expr {$y0 - [lindex [dict get $spec bus_y] $bottom_level]}]
        rect m3 [expr {$xj - $bus_w / 2}] [expr {$yb - $bus_w / 2}] \
            [expr {$xj + $bus_w / 2}] [expr {$yt + $bus_w / 2}]
        foreach yv [list $yt $yb] {
            rect via2 [expr {$xj - $bus_w / 2}] [expr {$yv - $bus_w / 2}] \
                [expr {$xj + $bus_w / 2}] [expr {$yv + $bus_w / 2}]
        }
        span [list $row bus 1 $top_level $gate] $xj
        span [list $row bus -1 $bottom_level $gate] $xj
    }
}

# Draw the isolated well with its n-well ring on vdd
set spec [dict get $rows $isolated]
set y0 [dict get $spec y0]
set outer_x [expr {$well_x + $nwell_w}]
set outer_y [expr {$well_y + $nwell_w}]
set deep_x [expr {$outer_x - $nwell_out}]
set deep_y [expr {$outer_y - $nwell_out}]
rect dnwell -$deep_x [expr {$y0 - $deep_y}] $deep_x [expr {$y0 + $deep_y}]
rect pwell -$well_x [expr {$y0 - $well_y}] $well_x [expr {$y0 + $well_y}]
set mid_x [expr {$well_x + $nwell_w / 2}]
set mid_y [expr {$well_y + $nwell_w / 2}]
foreach {x1 y1 x2 y2} [list \
    -$outer_x $well_y $outer_x $outer_y \
    -$outer_x -$outer_y $outer_x -$well_y \
    -$outer_x -$well_y -$well_x $well_y \
    $well_x -$well_y $outer_x $well_y] {
    rect nwell $x1 [expr {$y0 + $y1}] $x2 [expr {$y0 + $y2}]
}
foreach {x1 y1 x2 y2} [list \
    -$mid_x $mid_y $mid_x $mid_y \
    -$mid_x -$mid_y $mid_x -$mid_y \
    -$mid_x -$mid_y -$mid_x $mid_y \
    $mid_x -$mid_y $mid_x $mid_y] {
    set a [expr {$y0 + $y1}]
    set b [expr {$y0 + $y2}]
    foreach {layer grow} [list nsd [expr {$tap_w / 2}] li [expr {$tap_w / 2}] m1 [expr {$tap_w / 2}]] {
        rect $layer [expr {$x1 - $grow}] [expr {$a - $grow}] [expr {$x2 + $grow}] [expr {$b + $grow}]
    }
    rect nsc [expr {$x1 - $contact / 2}] [expr {$a - $contact / 2}] \
        [expr {$x2 + $contact / 2}] [expr {$b + $contact / 2}]
    rect mcon [expr {$x1 - $contact / 2}] [expr {$a - $contact / 2}] \
        [expr {$x2 + $contact / 2}] [expr {$b + $contact / 2}]
}
set well_area [expr {4 * $well_x * $well_y}]
set well_perimeter [expr {4 * ($well_x + $well_y)}]
puts [format "layout: isolated p-well %.3f x %.3f um, area %.2f um2, perimeter %.2f um" \
    [expr {2 * $well_x}] [expr {2 * $well_y}] $well_area $well_perimeter]

# Rise from the clamp drains to the tail gate buses and to the well ring
proc unit_x {row net} {
    global rows
    foreach u [dict get $rows $row units] xc [dict get $rows $row xs] {
        if {[dict get $u odd] eq $net && ![dict get $u dummy]} {return $xc}
    }
    fail "no unit on $net in row $row"
}

set clamps [dict get $rows clamps]
set tails [dict get $rows tails]
set pair [dict get $rows pair]
set cascodes [dict get $rows cascodes]
set risers {}

proc riser {x y1 y2} {
    global bus_w risers
    rect m3 [expr {$x - $bus_w / 2}] [expr {min($y1, $y2) - $bus_w / 2}] \
        [expr {$x + $bus_w / 2}] [expr {max($y1, $y2) + $bus_w / 2}]
    lappend risers $x
}

proc via2_at {x y h} {
    global bus_w
    rect via2 [expr {$x - $bus_w / 2}] [expr {$y - $h / 2}] [expr {$x + $bus_w / 2}] [expr {$y + $h / 2}]
}

proc via_stack {x y layers} {
    foreach layer $layers {
        set h [expr {$layer eq "mcon" ? 0.15 : 0.2}]
        rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

proc track_y {spec net} {
    return [expr {[dict get $spec y0] + [lindex [dict get $spec tracks_y] [track_of $spec $net]]}]
}

foreach net {gtp gtn} {
    set x [unit_x clamps $net]
    lassign [dict get $tails buses $net] top_level bottom_level
    set yb [expr {[dict get $tails y0] - [lindex [dict get $tails bus_y] $bottom_level]}]
    set yt [track_y $clamps $net]
    riser $x $yt $yb
    via2_at $x $yt [dict get $clamps th]
    via2_at $x $yb $bus_w
    span [list clamps track 0 $net] $x
    span [list tails bus -1 $bottom_level $net] $x
}

set x_well [unit_x clamps well]
set yt [track_y $clamps well]
set yr [expr {[dict get $pair y0] - [dict get $pair ring]}]
riser $x_well $yt $yr
via2_at $x_well $yt [dict get $clamps th]
span [list clamps track 0 well] $x_well
via_stack $x_well $yr {mcon via1 via2}
set label_at(well) [list m3 $x_well [expr {($yt + $yr) / 2}]]

# Rise from the pair's drains to the cascode sources under each cascode unit
foreach net {d1p d1n} {
    foreach u [dict get $cascodes units] xc [dict get $cascodes xs] {
        if {[dict get $u even] ne $net || [dict get $u dummy]} continue
        set ya [track_y $pair $net]
        set yb [track_y $cascodes $net]
        riser $xc $ya $yb
        via2_at $xc $ya [dict get $pair th]
        via2_at $xc $yb [dict get $cascodes th]
        span [list pair track [track_of $pair $net] $net] $xc
        span [list cascodes track [track_of $cascodes $net] $net] $xc
    }
}

# Check the risers against the joins, and the well's via stack against the gate stubs
foreach x $risers {
    foreach {row spec} $rows {
        dict for {gate xj} [dict get $spec join] {
            if {abs($x - $xj) < $bus_w + $gap} {fail "riser at $x meets the join of $gate"}
        }
    }
}
foreach s $stubs {
    lassign $s row xs
    if {$row eq $isolated && abs($xs - $x_well) < 0.6} {fail "well riser at $x_well meets a gate stub"}
}

# Lead nets out sideways, and link the inputs of the pair and the tails outside the well
set side_x [expr {$outer_x + $gap + $bus_w / 2}]
foreach {row spec} $rows {
    foreach {net side} [dict get $spec out] {
        set k [track_of $spec $net]
        set x [expr {[dict get $spec edge] + $gap}]
        if {$row eq "tails" || ($row eq $isolated && $net in {inp inn})} {
            set x [expr {$side_x + $bus_w / 2}]
        } elseif {$row eq $isolated} {
            set x [expr {$side_x + $bus_w / 2 + $gap + 0.5}]
        }
        if {$side eq "left"} {set x [expr {-$x}]}
        span [list $row track $k $net] $x
        set label_at($net) [list m2 [expr {$x - ($side eq "left" ? -1.0 : 1.0)}] [track_y $spec $net]]
    }
}
foreach {net sign} {inp -1 inn 1} {
    set x [expr {$sign * $side_x}]
    set ya [track_y $tails $net]
    set yb [track_y $pair $net]
    rect m3 [expr {$x - $bus_w / 2}] [expr {$ya - [dict get $tails th] / 2}] \
        [expr {$x + $bus_w / 2}] [expr {$yb + [dict get $pair th] / 2}]
    via2_at $x $ya [dict get $tails th]
    via2_at $x $yb [dict get $pair th]
}

# Paint the tracks and buses and check that no two nets share a level
set painted {}
dict for {key s} $spans {
    lassign $key row kind
    set spec [dict get $rows $row]
    set y0 [dict get $spec y0]
    lassign $s a b
    if {$kind eq "track"} {
        lassign $key row kind k net
        set yc [expr {$y0 + [lindex [dict get $spec tracks_y] $k]}]
        set h [dict get $spec th]
        set a [expr {$a - 0.3}]
        set b [expr {$b + 0.3}]
        set level [list $row track $k]
    } else {
        lassign $key row kind side k net
        set yc [expr {$y0 + $side * [lindex [dict get $spec bus_y] $k]}]
        set h $bus_w
        set a [expr {$a - $bus_w / 2}]
        set b [expr {$b + $bus_w / 2}]
        set level [list $row bus $side $k]
    }
    foreach other $painted {
        lassign $other olevel onet oa ob
        if {$olevel eq $level && $onet ne $net && $a < $ob + 0.3 && $oa < $b + 0.3} {
            fail "$net and $onet overlap on $level"
        }
    }
    lappend painted [list $level $net $a $b]
    rect m2 $a [expr {$yc - $h / 2}] $b [expr {$yc + $h / 2}]
}

# Label the ports in the schematic's order
foreach gate {gtp gtn} {
    set label_at($gate) [list m3 [dict get $tails join $gate] [dict get $tails y0]]
}
foreach gate {ginp ginn gin} {
    set label_at($gate) [list m3 [dict get $pair join $gate] [dict get $pair y0]]
}
foreach gate {gcasp gcasn} {
    set label_at($gate) [list m3 [dict get $cascodes join $gate] [dict get $cascodes y0]]
}
set label_at(clamp) [list m3 [dict get $clamps join clamp] [dict get $clamps y0]]
set label_at(vdd) [list m1 0 [expr {[dict get $pair y0] + $mid_y}]]

# Join the vss rings by m4 spines at both sides
set spine [expr {$side_x + $bus_w / 2 + 2 * $gap + 0.5 + $bus_w}]
set low 1e9
set high -1e9
foreach {row spec} $rows {
    if {[dict get $spec tap] ne "vss"} continue
    foreach sign {-1 1} {
        set xc [expr {$sign * [lindex [dict get $spec taps] end]}]
        set yc [expr {[dict get $spec y0] - [dict get $spec ring]}]
        via_stack $xc $yc {mcon via1 via2 via3}
        # Lengthen the m3 landing to its minimum area along the ring, clear of the joins
        rect m3 [expr {$xc - 0.2}] [expr {$yc - 0.2}] [expr {$xc + 0.2}] [expr {$yc + 0.5}]
        rect m4 [expr {min($xc, $sign * $spine) - $bus_w / 2}] [expr {$yc - $bus_w / 2}] \
            [expr {max($xc, $sign * $spine) + $bus_w / 2}] [expr {$yc + $bus_w / 2}]
        set low [expr {min($low, $yc)}]
        set high [expr {max($high, $yc)}]
    }
}
foreach sign {-1 1} {
    rect m4 [expr {$sign * $spine - $bus_w / 2}] [expr {$low - $bus_w / 2}] \
        [expr {$sign * $spine + $bus_w / 2}] [expr {$high + $bus_w / 2}]
}
set label_at(vss) [list m4 -$spine [expr {($low + $high) / 2}]]

set index 1
foreach port $ports {
    if {![info exists label_at($port)]} {fail "port $port has no label"}
    lassign $label_at($port) layer x y
    box values [grid [expr {$x - 0.05}]]um [grid [expr {$y - 0.05}]]um \
        [grid [expr {$x + 0.05}]]um [grid [expr {$y + 0.05}]]um
    label $port c $layer
    port make $index
    incr index
}

# Write the layout
select top cell
lassign [sky130::getbox] x1 y1 x2 y2
puts [format "layout: lna_core %.2f x %.2f um, area %.1f um2" \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
save lna_core
gds write lna_core.gds
puts "layout: wrote build/layout/lna_core.gds"
quit -noprompt
