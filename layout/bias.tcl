# bias layout: unit-current copies, bias stacks and MIM decoupling, run by "make layout"

drc off
set out build/layout
file mkdir $out

# Decoupling plates per net. Change these together with the plate count in the schematic.
set plates {vbn 10 vcn 4 vdum 4 vcp 2}
set plate_columns 5

# device cells from the PDK generators
proc device {type overrides} {
    set parameters [dict merge [sky130::${type}_defaults] $overrides]
    return [magic::gencell_makecell sky130::$type {*}$parameters]
}

set cell(unit) [device sky130_fd_pr__nfet_01v8 {w 1.2 l 8 nf 1 guard 1 viagb 100}]
set cell(wide) [device sky130_fd_pr__nfet_01v8 {w 9.6 l 2 nf 1 guard 1 viagb 100}]
set cell(cascode) [device sky130_fd_pr__nfet_g5v0d10v5 {w 2 l 1 nf 1 guard 1 viagb 100}]
set cell(dummy) [device sky130_fd_pr__nfet_g5v0d10v5 {w 0.8 l 0.5 nf 1 guard 1 viagb 100}]
set cell(mirror) [device sky130_fd_pr__pfet_g5v0d10v5 {w 2 l 4 nf 1 guard 0}]
set cell(weak) [device sky130_fd_pr__pfet_g5v0d10v5 {w 0.42 l 4 nf 1 guard 0}]
set cell(plate) [device sky130_fd_pr__cap_mim_m3_1 {w 30 l 30}]

# Geometry of each generated cell in um, from its centre: source and drain metal1
# strip centres, top gate strip centre, half height of the drain strip, and the
# centre of the guard ring's bottom metal1 (0 where the device has no ring).
foreach {type source drain gate strip ring} {
    unit    -4.145 4.145 0.875 0.6  -1.385
    wide    -1.145 1.145 5.075 4.8  -5.585
    cascode -0.645 0.645 1.275 1.0  -1.965
    dummy   -0.395 0.395 0.675 0.4  -1.365
    mirror  -2.145 2.145 1.32  1.0  0
    weak    -2.145 2.145 0.53  0.21 0
} {
    set geometry($type) [dict create source $source drain $drain gate $gate strip $strip ring $ring]
}

# drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}]um [expr {min($y1, $y2)}]um [expr {max($x1, $x2)}]um [expr {max($y1, $y2)}]um
    paint $layer
}

proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc pad {layer size x y} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc via1_at {x y} {
    pad m1 0.32 $x $y
    pad m2 0.32 $x $y
    pad via1 0.26 $x $y
}

proc via2_at {x y} {
    pad m2 0.4 $x $y
    pad m3 0.6 $x $y
    pad via2 0.28 $x $y
}

proc via3_at {x y} {
    pad m3 0.6 $x $y
    pad m4 0.6 $x $y
    pad via3 0.32 $x $y
}

proc via4_at {x y} {
    pad m4 1.6 $x $y
    pad m5 1.6 $x $y
    pad via4 1.18 $x $y
}

load bias
box values 0 0 0 0

# Device columns. Each column is one current branch, its LV device at the top row,
# its HV NMOS below and its PMOS at the bottom, so every branch runs straight down.
set column_pitch 12.0
set columns {
    {XC1 unit   XKC1 cascode XP1  mirror}
    {XNC2 wide  XNC1 cascode XP1M mirror}
    {XC2 unit   XKC2 cascode XP2  mirror}
    {XND2 unit  XND1 dummy   XP2M mirror}
    {XC3 unit   XKC3 cascode XPC  weak}
}
set pmos_y 0.0
set hv_base 9.5
set lv_base 17.0
set lower_jog 5.0
set upper_jog 15.0

set index 0
foreach column $columns {
    lassign $column lv_name lv_type hv_name hv_type p_name p_type
    set x [expr {$index * $column_pitch}]
    set lv_y [expr {$lv_base - [dict get $geometry($lv_type) ring]}]
    set hv_y [expr {$hv_base - [dict get $geometry($hv_type) ring]}]
    foreach {name type y} [list $lv_name $lv_type $lv_y $hv_name $hv_type $hv_y $p_name $p_type $pmos_y] {
        getcell $cell($type) child 0 0 parent ${x}um ${y}um
        identify $name
        set place($name) [list $x $y $type]
    }
    incr index
}

proc terminal {name which} {
    global place geometry
    lassign $place($name) x y type
    set g $geometry($type)
    switch $which {
        source {return [list [expr {$x + [dict get $g source]}] $y]}
        drain {return [list [expr {$x + [dict get $g drain]}] $y]}
        gate {return [list $x [expr {$y + [dict get $g gate]}]]}
        low_gate {return [list $x [expr {$y - [dict get $g gate]}]]}
    }
}

# Diode: metal1 from the top gate strip to the drain strip.
proc diode {name} {
    global place geometry
    lassign $place($name) x y type
    set g $geometry($type)
    set drain [expr {$x + [dict get $g drain]}]
    set gate [expr {$y + [dict get $g gate]}]
    set bottom [expr {$type eq "wide" ? $y + 4.0 : $y - 0.16}]
    rect m1 [expr {$drain - 0.345}] $bottom [expr {$drain + 0.16}] [expr {$gate + 0.115}]
}

foreach name {XNC2 XNC1 XND2 XND1 XP1 XP2 XPC} {
    diode $name
}

# LV sources join their own guard ring in local interconnect.
foreach name {XC1 XC2 XC3 XND2 XNC2} {
    lassign [terminal $name source] x y
    rect li [expr {$x - 0.6}] [expr {$y - 0.3}] [expr {$x + 0.05}] [expr {$y + 0.3}]
}

# Drain of an upper device to the source or drain of the device below, in metal2
# with one horizontal jog between the rows.
proc link {from to jog {from_y ""}} {
    lassign $from x1 y1
    lassign $to x2 y2
    if {$from_y ne ""} {
        set y1 $from_y
    }
    via1_at $x1 $y1
    via1_at $x2 $y2
    wire m2 0.32 $x1 $y1 $x1 $jog
    wire m2 0.32 $x1 $jog $x2 $jog
    wire m2 0.32 $x2 $jog $x2 $y2
}

foreach {upper lower} {XC1 XKC1 XC2 XKC2 XC3 XKC3 XND2 XND1} {
    link [terminal $upper drain] [terminal $lower source] $upper_jog
}
lassign [terminal XNC2 drain] x y
link [terminal XNC2 drain] [terminal XNC1 source] $upper_jog [expr {$y - 4.3}]

foreach {upper lower} {XKC1 XP1 XNC1 XP1M XKC2 XP2 XND1 XP2M XKC3 XPC} {
    link [terminal $upper drain] [terminal $lower drain] $lower_jog
}

# mirror gates, each pair on one metal1 line
foreach {diode mirror} {XP1 XP1M XP2 XP2M} {
    lassign [terminal $diode gate] x1 y
    lassign [terminal $mirror gate] x2 y
    rect m1 [expr {$x1 - 1.98}] [expr {$y - 0.115}] [expr {$x2 + 1.98}] [expr {$y + 0.115}]
}

# PMOS nwell and its guard ring at vcc
set ring_left -5.0
set ring_right [expr {($index - 1) * $column_pitch + 5.0}]
set ring_half 3.0
set ring_parameters [dict merge $sky130::ruleset [sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults] {
    plus_diff_type mvnsd plus_contact_type mvnsc sub_type nwell guard_sub_type nwell
    guard_sub_surround 0.33 diff_surround 0.06 viagb 100 full_metal 1
}]
tech unlock *
set saved_snap [snap]
snap internal
box values [expr {($ring_left + $ring_right) / 2}]um ${pmos_y}um [expr {($ring_left + $ring_right) / 2}]um ${pmos_y}um
sky130::guard_ring [expr {$ring_right - $ring_left}] [expr {2 * $ring_half}] $ring_parameters
snap $saved_snap
tech revert
rect nwell [expr {$ring_left - 0.6}] [expr {$pmos_y - $ring_half - 0.6}] [expr {$ring_right + 0.6}] [expr {$pmos_y + $ring_half + 0.6}]

# vcc: every PMOS source and the ring bottom down to a metal3 line
set vcc_y [expr {$pmos_y - $ring_half - 2.0}]
foreach name {XP1 XP1M XP2 XP2M XPC} {
    lassign [terminal $name source] x y
    via1_at $x $y
    via1_at $x [expr {$pmos_y - $ring_half}]
    wire m2 0.32 $x $y $x $vcc_y
    via2_at $x $vcc_y
}

# vss: the NMOS ring bottoms on one metal1 line a row, up to the vss bus
set row_left -6.0
set vss_x [expr {$ring_right + 3.0}]
foreach y [list $lv_base $hv_base] {
    wire m1 0.3 $row_left $y $vss_x $y
    via1_at $vss_x $y
}

# gate buses in metal3: vbn on the unit copies, vdd on the unit cascodes
proc gate_bus {names which} {
    foreach name $names {
        lassign [terminal $name $which] x y
        via1_at $x $y
        via2_at $x $y
    }
    return $y
}
set vbn_y [gate_bus {XC1 XC2 XC3} gate]
set vdd_y [gate_bus {XKC1 XKC2 XKC3} low_gate]

# Plate grid. Every plate is joined on its right, where its bottom plate runs wide
# of the capm: metal3 to a vss line, or metal4 from its contact strip to a vcc line.
# Parent metal3 must stay 1.34 um from the capm, which the narrow left margin can't give.
set plate_pitch_x 35.0
set plate_pitch_y 32.0
set plate_half_x 15.93
set plate_half_y 15.2
set vss_offset 17.0
set vcc_offset 18.3
set grid_x0 12.0
set vss_bus_y 30.0
set grid_y0 [expr {$vss_bus_y + 2.5 + $plate_half_y}]

set plate_list {}
foreach {net count} $plates {
    for {set k 0} {$k < $count} {incr k} {
        lappend plate_list $net
    }
}
set plate_rows [expr {([llength $plate_list] + $plate_columns - 1) / $plate_columns}]
set used_columns [expr {min($plate_columns, [llength $plate_list])}]
set grid_top [expr {$grid_y0 + ($plate_rows - 1) * $plate_pitch_y + $plate_half_y}]
set grid_bottom [expr {$grid_y0 - $plate_half_y}]

set k 0
foreach net $plate_list {
    set r [expr {$k / $plate_columns}]
    set c [expr {$k % $plate_columns}]
    set x [expr {$grid_x0 + $c * $plate_pitch_x}]
    set y [expr {$grid_y0 + $r * $plate_pitch_y}]
    getcell $cell(plate) child 0 0 parent ${x}um ${y}um
    identify C_${net}_$k
    set plate_at($r,$c) [list $net $x $y]
    if {$net eq "vcp"} {
        rect m4 [expr {$x + 15.5}] [expr {$y - 5}] [expr {$x + $vcc_offset + 0.4}] [expr {$y + 5}]
    } else {
        rect m3 [expr {$x + 15.7}] [expr {$y - 5}] [expr {$x + $vss_offset + 0.4}] [expr {$y + 5}]
    }
    incr k
}

# bottom-plate lines and their buses
set vcc_top [expr {$grid_top + 1.5}]
for {set c 0} {$c < $used_columns} {incr c} {
    set x [expr {$grid_x0 + $c * $plate_pitch_x}]
    wire m3 0.8 [expr {$x + $vss_offset}] $vss_bus_y [expr {$x + $vss_offset}] $grid_top
    wire m4 0.8 [expr {$x + $vcc_offset}] $grid_bottom [expr {$x + $vcc_offset}] $vcc_top
}
set last_x [expr {$grid_x0 + ($used_columns - 1) * $plate_pitch_x}]
set vss_left [expr {$ring_right + 3.0}]
wire m3 0.8 [expr {min($vss_left, $grid_x0 + $vss_offset)}] $vss_bus_y [expr {$last_x + $vss_offset}] $vss_bus_y
wire m4 0.8 [expr {$grid_x0 + $vcc_offset}] $vcc_top [expr {$last_x + $vcc_offset}] $vcc_top

# The last vcc line carries vcc down to the PMOS row.
set vcc_x [expr {$last_x + $vcc_offset}]
wire m4 0.8 $vcc_x $vcc_y $vcc_x $grid_bottom
wire m3 0.6 [expr {$ring_left + 2.0}] $vcc_y $vcc_x $vcc_y
via3_at $vcc_x $vcc_y

wire m2 0.32 $vss_x $hv_base $vss_x $vss_bus_y
via2_at $vss_x $vss_bus_y

# Top plates: a metal5 line a net over every plate row, joined at the left by a
# metal4 line a net, which also takes the net from the devices.
set net_order {vbn vcn vdum vcp}
set track_y {-9.0 -3.0 3.0 9.0}
set stem_x0 [expr {$grid_x0 - $plate_half_x - 3.0}]
foreach net $net_order {
    set n [lsearch $net_order $net]
    set stem_x($net) [expr {$stem_x0 - 3.0 * $n}]
}
for {set r 0} {$r < $plate_rows} {incr r} {
    foreach net $net_order {
        set line_y [expr {$grid_y0 + $r * $plate_pitch_y + [lindex $track_y [lsearch $net_order $net]]}]
        set end ""
        for {set c 0} {$c < $plate_columns} {incr c} {
            if {[info exists plate_at($r,$c)] && [lindex $plate_at($r,$c) 0] eq $net} {
                set x [lindex $plate_at($r,$c) 1]
                via4_at [expr {$x - 0.73}] $line_y
                set end [expr {$x - 0.73}]
            }
        }
        if {$end ne ""} {
            wire m5 1.6 $stem_x($net) $line_y $end $line_y
            via4_at $stem_x($net) $line_y
            set stem_top($net) $line_y
        }
    }
}

# device side of the decoupled nets, each on a metal3 line to its metal4 stem
set net_y(vbn) $vbn_y
set net_y(vcn) 6.0
set net_y(vdum) 7.0
set net_y(vcp) 8.0
set net_from(vbn) [lindex [terminal XC3 gate] 0]
set net_from(vcn) [lindex [terminal XNC1 drain] 0]
set net_from(vdum) [lindex [terminal XND1 drain] 0]
set net_from(vcp) [lindex [terminal XKC3 drain] 0]
foreach net $net_order {
    set y $net_y($net)
    if {$net ne "vbn"} {
        via2_at $net_from($net) $y
    }
    wire m3 0.6 $stem_x($net) $y $net_from($net) $y
    via3_at $stem_x($net) $y
    if {[info exists stem_top($net)]} {
        wire m4 1.6 $stem_x($net) $y $stem_x($net) $stem_top($net)
    }
}
set vdd_left [expr {$stem_x(vcp) - 2.0}]
wire m3 0.6 $vdd_left $vdd_y [lindex [terminal XKC3 low_gate] 0] $vdd_y

# port labels in the top cell
set ports [list \
    vbn $stem_x(vbn) $net_y(vbn) metal4 \
    vcn $stem_x(vcn) $net_y(vcn) metal4 \
    vdum $stem_x(vdum) $net_y(vdum) metal4 \
    vcp $stem_x(vcp) $net_y(vcp) metal4 \
    vdd [expr {$vdd_left + 0.3}] $vdd_y metal3 \
    vcc [expr {$ring_left + 2.3}] $vcc_y metal3 \
    vss [expr {$last_x + $vss_offset - 0.3}] $vss_bus_y metal3]
set index 0
foreach {net x y layer} $ports {
    incr index
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make $index
}

select top cell
gds write $out/bias.gds
quit -noprompt
