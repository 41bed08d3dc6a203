# dac_array layout: common-centroid unit array, run by "make layout"

drc off
set out build/layout
file mkdir $out

# unit device from the PDK generator
set parameters [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {w 1.2 l 8 nf 1 guard 0}]
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$parameters]

# Unit geometry in um, from the generated cell: diffusion to +-4.29, poly to +-1.04,
# source and drain metal1 strips from 4.03 to 4.26 either side, gate metal1 strips
# from 0.76 to 0.99 above and below the channel.
set half_width 4.29
set half_height 1.04
set strip_inner 4.03
set strip_outer 4.26
set gate_inner 0.76
set gate_outer 0.99

# inner grid and its dummy ring
set rows 31
set cols 9
set full_rows [expr {$rows + 2}]
set full_cols [expr {$cols + 2}]
set row_pitch 2.6
set column_gap 2.0
set tap_width 0.6

# Every gap between columns holds a substrate tap with its vss line, so the column
# pitch is uniform and the array is point-symmetric in um, not only in rows and
# columns.
for {set j 0} {$j < $full_cols} {incr j} {
    set column_x($j) [expr {$j * (2 * $half_width + $column_gap)}]
}
for {set i 0} {$i < $full_rows} {incr i} {
    set row_y($i) [expr {$i * $row_pitch}]
}

# Drains face right in the right half and left in the left half (the centre column
# splits by row), so the two units of every pair carry their current in opposite
# directions and each group but the lone centre unit of group 0 holds as many of one
# orientation as of the other.
proc drain_side {i j} {
    global full_rows full_cols
    set offset [expr {$j - $full_cols / 2}]
    if {$offset == 0} {
        set offset [expr {$i - $full_rows / 2}]
    }
    return [expr {$offset < 0 ? -1 : 1}]
}

# placement table
proc distance {r c} {
    global rows cols column_x row_pitch
    set dx [expr {$column_x([expr {$c + 1}]) - $column_x([expr {$cols / 2 + 1}])}]
    set dy [expr {($r - $rows / 2) * $row_pitch}]
    return [list [format %.3f [expr {hypot($dx, $dy)}]] [expr {atan2($dy, $dx)}]]
}

set centre_r [expr {$rows / 2}]
set centre_c [expr {$cols / 2}]
set pairs {}
for {set r 0} {$r < $rows} {incr r} {
    for {set c 0} {$c < $cols} {incr c} {
        if {$r * $cols + $c < $centre_r * $cols + $centre_c} {
            lappend pairs [concat [distance $r $c] $r $c]
        }
    }
}
set pairs [lsort -real -index 1 $pairs]
set pairs [lsort -real -index 0 $pairs]

# pairs wanted by each group, group 0 takes the centre
set groups {7 6 5 4 3 ref 2 1}
foreach group $groups {
    set wanted($group) [expr {$group eq "ref" ? 4 : 1 << ($group - 1)}]
    set placed($group) 0
}
set active_pairs 0
foreach group $groups {
    incr active_pairs $wanted($group)
}

# Spare positions go to the outermost pairs. Each of the other pairs goes to the group
# that lags its share most at that distance from the centre, so every group spreads
# evenly from the centre outwards.
set place($centre_r,$centre_c) 0
set step 0
foreach pair $pairs {
    lassign $pair radius angle r c
    if {$step >= $active_pairs} {
        set choice dummy
    } else {
        incr step
        set best ""
        foreach group $groups {
            set lag [expr {double($wanted($group)) * $step / $active_pairs - $placed($group)}]
            if {$placed($group) < $wanted($group) && ($best eq "" || $lag > $best_lag + 1e-9)} {
                set best $group
                set best_lag $lag
            }
        }
        set choice $best
        incr placed($choice)
    }
    set place($r,$c) $choice
    set place([expr {$rows - 1 - $r}],[expr {$cols - 1 - $c}]) $choice
}

foreach group $groups {
    if {$placed($group) != $wanted($group)} {
        error "group $group got $placed($group) pairs of $wanted($group)"
    }
}

set table [open $out/dac_array_placement.txt w]
puts $table "# row column kind x_um y_um, row 0 at the bottom, ring included"
for {set i 0} {$i < $full_rows} {incr i} {
    for {set j 0} {$j < $full_cols} {incr j} {
        set r [expr {$i - 1}]
        set c [expr {$j - 1}]
        if {[info exists place($r,$c)]} {
            set kind($i,$j) $place($r,$c)
        } else {
            set kind($i,$j) dummy
        }
        puts $table "$i $j $kind($i,$j) $column_x($j) $row_y($i)"
    }
}
close $table

# drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc tap_line {x1 y1 x2 y2} {
    global tap_width
    set h [expr {$tap_width / 2}]
    rect psd [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    rect li [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect m1 [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect psc [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    rect mcon [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
}

load dac_array
box values 0 0 0 0

# units
for {set i 0} {$i < $full_rows} {incr i} {
    for {set j 0} {$j < $full_cols} {incr j} {
        set k $kind($i,$j)
        if {$k eq "dummy"} {
            set name D_${i}_${j}
        } else {
            if {![info exists serial($k)]} {
                set serial($k) 0
            }
            set name U[string map {ref R} $k]_$serial($k)
            incr serial($k)
        }
        getcell $unit child 0 0 parent $column_x($j)um $row_y($i)um
        identify $name
    }
}

# Tracks over each inner column: one metal2 line for every drain bus and one for vbn.
set nets {d7 d6 d5 dref d4 vbn d3 d2 d1 d0}
set track_pitch 0.7
set first_track [expr {-($track_pitch * ([llength $nets] - 1)) / 2}]
foreach net $nets {
    set track($net) [expr {$first_track + [lsearch $nets $net] * $track_pitch}]
}

# vss taps: a ring around the array and a line in every gap
set tap_offset [expr {$half_width + $column_gap / 2}]
set ring_left [expr {$column_x(0) - $tap_offset}]
set ring_right [expr {$column_x([expr {$full_cols - 1}]) + $tap_offset}]
set ring_bottom [expr {$row_y(0) - $half_height - 0.7}]
set ring_top [expr {$row_y([expr {$full_rows - 1}]) + $half_height + 0.7}]
tap_line $ring_left $ring_bottom $ring_right $ring_bottom
tap_line $ring_left $ring_top $ring_right $ring_top
tap_line $ring_left $ring_bottom $ring_left $ring_top
tap_line $ring_right $ring_bottom $ring_right $ring_top
for {set j 0} {$j < $full_cols - 1} {incr j} {
    set tap_x [expr {$column_x($j) + $tap_offset}]
    tap_line $tap_x $ring_bottom $tap_x $ring_top
}

# unit wiring
for {set i 0} {$i < $full_rows} {incr i} {
    for {set j 0} {$j < $full_cols} {incr j} {
        set x $column_x($j)
        set y $row_y($i)
        set side [drain_side $i $j]
        set source_x [expr {$x - $side * $strip_inner}]
        set tap_x [expr {$x - $side * $tap_offset}]
        rect m1 [expr {min($source_x, $tap_x)}] [expr {$y - 0.16}] [expr {max($source_x, $tap_x)}] [expr {$y + 0.16}]

        set k $kind($i,$j)
        if {$k eq "dummy"} {
            # gate, drain and source all on vss
            rect m1 [expr {-$strip_outer + $x}] [expr {$y - 0.16}] [expr {$strip_outer + $x}] [expr {$y + 0.16}]
            set outer [expr {$x - $side * $strip_outer}]
            set near [expr {$x - $side * ($strip_inner - 0.1)}]
            rect m1 [expr {min($outer, $near)}] [expr {$y - $gate_outer}] [expr {max($outer, $near)}] [expr {$y + $gate_outer}]
            continue
        }

        set bus [expr {$k eq "ref" ? "dref" : "d$k"}]
        set track_x [expr {$x + $track($bus)}]
        set drain_x [expr {$x + $side * $strip_outer}]
        rect m1 [expr {min($drain_x, $track_x - 0.16)}] [expr {$y - 0.16}] [expr {max($drain_x, $track_x + 0.16)}] [expr {$y + 0.16}]
        via1_at $track_x $y
        via1_at [expr {$x + $track(vbn)}] [expr {$y + ($gate_inner + $gate_outer) / 2}]
    }
}

# Bus lines in metal3 above the array, each joined to its metal2 tracks by via2.
set bus_y0 [expr {$ring_top + 1.5}]
set bus_pitch 1.2
set bus_left [expr {$ring_left - 2.0}]
set bus_right [expr {$ring_right + 0.5}]
set track_bottom [expr {$row_y(1) - 0.3}]
set ports {d0 d1 d2 d3 d4 d5 d6 d7 dref vbn vss}
foreach net [lrange $ports 0 end-1] {
    set bus_y [expr {$bus_y0 + [lsearch $ports $net] * $bus_pitch}]
    rect m3 $bus_left [expr {$bus_y - 0.3}] $bus_right [expr {$bus_y + 0.3}]
    for {set j 1} {$j < $full_cols - 1} {incr j} {
        set track_x [expr {$column_x($j) + $track($net)}]
        rect m2 [expr {$track_x - 0.16}] $track_bottom [expr {$track_x + 0.16}] [expr {$bus_y + 0.2}]
        rect via2 [expr {$track_x - 0.14}] [expr {$bus_y - 0.14}] [expr {$track_x + 0.14}] [expr {$bus_y + 0.14}]
    }
}

# port labels in the top cell
set index 0
foreach net $ports {
    incr index
    if {$net eq "vss"} {
        set tab_y $row_y(0)
        rect m1 $bus_left [expr {$tab_y - 0.3}] $ring_left [expr {$tab_y + 0.3}]
        box values [expr {$bus_left + 0.3}]um ${tab_y}um [expr {$bus_left + 0.3}]um ${tab_y}um
        set layer metal1
    } else {
        set bus_y [expr {$bus_y0 + [lsearch $ports $net] * $bus_pitch}]
        box values [expr {$bus_left + 0.3}]um ${bus_y}um [expr {$bus_left + 0.3}]um ${bus_y}um
        set layer metal3
    }
    label $net c $layer
    port make $index
}

select top cell
gds write $out/dac_array.gds
quit -noprompt
