# dac_cascode layout: group cascodes beside their code switches, run by "make layout"

drc off
set out build/layout
file mkdir $out

# Generated cell geometry in um, gate contacts on top only (topc 1, botc 0). The
# diffusion sits "offset" below the cell origin, gate pads start "pad" above the
# diffusion, the cell outline is "margin_x" wider than the diffusion and "margin_y"
# taller than the nominal finger, and the ring metal1 lies "inset" inside the outline.
set geometry(sky130_fd_pr__nfet_g5v0d10v5) {offset -0.155 pad 0.16 margin_x 0.855 margin_y 1.14 inset 0.215}
set geometry(sky130_fd_pr__nfet_01v8) {offset -0.155 pad 0.16 margin_x 0.635 margin_y 0.84 inset 0.095}

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect m2 [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc riser {x y1 y2} {
    rect m3 [expr {$x - 0.3}] [expr {min($y1, $y2) - 0.3}] [expr {$x + 0.3}] [expr {max($y1, $y2) + 0.3}]
    via2_at $x $y1
}

proc put_label {net layer x y {index 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$index > 0} {
        port make $index
    }
}

# One device with its own guard ring, its diffusion starting at y = 0 and its left
# outline at x. Returns the x just past its outline. The ring has no metal1 on its
# bottom side, so the source and drain strips run straight down past it into the
# bar field below the devices. The gate pads are joined by a metal2 bar on top.
proc device {name type w l nf x} {
    global geometry strips gate ring
    set parameters [dict merge [sky130::${type}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 1 topc 1 botc 0 \
             viagb 0 viagt 50 viagl 50 viagr 50]]
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    load dac_cascode

    dict with geometry($type) {}
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {($nf * $pitch + 0.29) / 2}]
    set centre_x [expr {$x + $half_x + $margin_x}]
    set centre_y [expr {$finger / 2 - $offset}]
    getcell $cell child 0 0 parent ${centre_x}um ${centre_y}um
    identify $name

    set strips($name) {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend strips($name) [expr {$centre_x - $half_x + 0.145 + $i * $pitch}]
    }
    set ring($name) [list [expr {$x + $inset}] [expr {$centre_y + $finger / 2 + $margin_y - $inset}] \
        [expr {$centre_x + $half_x + $margin_x - $inset}]]

    set pad_y [expr {$finger + $pad}]
    set first_pad [expr {$centre_x - $half_x + 0.145 + $pitch / 2}]
    set last_pad [expr {$first_pad + ($nf - 1) * $pitch}]
    set pad_half [expr {max(($l - 0.04) / 2, 0.2)}]
    rect m1 [expr {$first_pad - $pad_half}] $pad_y [expr {$last_pad + $pad_half}] [expr {$pad_y + 0.33}]
    set gate_y [expr {$pad_y + 0.165}]
    rect m2 [expr {$x + $inset}] [expr {$gate_y - 0.16}] [lindex $ring($name) 2] [expr {$gate_y + 0.16}]
    for {set i 0} {$i < $nf} {incr i} {
        rect via1 [expr {$first_pad + $i * $pitch - 0.13}] [expr {$gate_y - 0.13}] \
            [expr {$first_pad + $i * $pitch + 0.13}] [expr {$gate_y + 0.13}]
    }
    set gate($name) [list $centre_x $gate_y]
    return [expr {$centre_x + $half_x + $margin_x}]
}

# Bar field below the devices, one metal2 level a net.
set level(group_source) -1.6
set level(bus) -2.4
set level(group_drain) -3.2
set level(reference) -4.0

# Strips of one terminal (source: even strips, drain: odd) run down to a level.
proc tail {name terminal height} {
    global strips
    set xs {}
    for {set i [expr {$terminal eq "source" ? 0 : 1}]} {$i < [llength $strips($name)]} {incr i 2} {
        set strip_x [lindex $strips($name) $i]
        rect m1 [expr {$strip_x - 0.115}] [expr {$height - 0.16}] [expr {$strip_x + 0.115}] 0.1
        via1_at $strip_x $height
        lappend xs $strip_x
    }
    return $xs
}

proc bar {height xs} {
    set xs [lsort -real $xs]
    rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {$height - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$height + 0.2}]
}

load dac_cascode
box values 0 0 0 0

# groups left to right, each cascode with its code switch on its right
set cascode_fingers {1 1 1 1 1 2 4 8}
set x 0
set bus_xs {}
for {set k 0} {$k < 8} {incr k} {
    set cascode XK$k
    set x [device $cascode sky130_fd_pr__nfet_g5v0d10v5 [expr {2 << $k}] 1 [lindex $cascode_fingers $k] $x]
    set x [expr {$x + 1.0}]

    # Group 7's switch is two single-finger halves, because the generator alternates
    # the gate contacts of a multi-finger L 0.15 device and a bottom one would block the tails.
    set switches XS$k
    if {$k == 7} {
        set switches {XS7_0 XS7_1}
    }
    set width [expr {0.5 * (1 << $k) / [llength $switches]}]
    foreach switch $switches {
        set x [device $switch sky130_fd_pr__nfet_01v8 $width 0.15 1 $x]
        set x [expr {$x + 0.6}]
    }
    set x [expr {$x + 0.9}]

    set source_xs [tail $cascode source $level(group_source)]
    set drain_xs {}
    foreach switch $switches {
        lappend source_xs {*}[tail $switch source $level(group_source)]
        lappend drain_xs {*}[tail $switch drain $level(group_drain)]
    }
    bar $level(group_source) $source_xs
    bar $level(group_drain) $drain_xs
    set drain_x($k) [lindex $drain_xs 0]
    if {[llength $switches] > 1} {
        lassign $gate(XS7_0) first_x gate_y
        lassign $gate(XS7_1) last_x
        rect m2 $first_x [expr {$gate_y - 0.16}] $last_x [expr {$gate_y + 0.16}]
    }
    lappend bus_xs {*}[tail $cascode drain $level(bus)]
}

# node D, one straight bus under every group
bar $level(bus) $bus_xs

# reference leg as a group of 8, bypass diode beside it
set x [device XKR sky130_fd_pr__nfet_g5v0d10v5 16 1 1 $x]
set x [expr {$x + 1.0}]
set x [device XSR sky130_fd_pr__nfet_01v8 4 0.15 1 $x]
set x [expr {$x + 0.6}]
set x [device XBP sky130_fd_pr__nfet_01v8 1 1 1 $x]
bar $level(group_source) [concat [tail XKR source $level(group_source)] [tail XSR source $level(group_source)]]
set dref_xs [concat [tail XSR drain $level(group_drain)] [tail XBP source $level(group_drain)]]
bar $level(group_drain) $dref_xs
set vbn_xs [concat [tail XKR drain $level(reference)] [tail XBP drain $level(reference)]]
bar $level(reference) $vbn_xs
lassign $gate(XBP) gate_x gate_y
riser [expr {$gate_x - 0.5}] $gate_y $level(reference)
via2_at [expr {$gate_x - 0.5}] $level(reference)

# Every ring is tied up to a metal2 vss bus and every cascode gate to a metal3 vcn bus
# above it. The vss risers stop at their bus, so the two never cross on metal3.
set top 0
foreach name [array names ring] {
    set top [expr {max($top, [lindex $ring($name) 1])}]
}
set vss_y [expr {$top + 1.5}]
set vcn_y [expr {$vss_y + 1.5}]
set vss_xs {}
foreach name [array names ring] {
    lassign $ring($name) left ring_top right
    set middle [expr {($left + $right) / 2}]
    set tie_x [expr {[string match XK* $name] || $name eq "XBP" ? $middle + 0.5 : $middle}]
    set tie_y $ring_top
    via1_at $tie_x $tie_y
    riser $tie_x $tie_y $vss_y
    via2_at $tie_x $vss_y
    lappend vss_xs $tie_x
}
bar $vss_y $vss_xs
set vcn_xs {}
foreach name [array names gate] {
    if {[string match XK* $name]} {
        lassign $gate($name) centre_x gate_y
        set rise_x [expr {$centre_x - 0.5}]
        riser $rise_x $gate_y $vcn_y
        lappend vcn_xs $rise_x
    }
}
set vcn_xs [lsort -real $vcn_xs]
rect m3 [expr {[lindex $vcn_xs 0] - 0.3}] [expr {$vcn_y - 0.3}] [expr {[lindex $vcn_xs end] + 0.3}] [expr {$vcn_y + 0.3}]

# ports in schematic order
set index 0
for {set k 0} {$k < 8} {incr k} {
    put_label d$k metal2 $drain_x($k) $level(group_drain) [incr index]
}
put_label dref metal2 [lindex $dref_xs 0] $level(group_drain) [incr index]
for {set k 0} {$k < 8} {incr k} {
    set switch [expr {$k == 7 ? "XS7_0" : "XS$k"}]
    put_label code$k metal2 {*}$gate($switch) [incr index]
}
put_label vcn metal3 [lindex $vcn_xs 0] $vcn_y [incr index]
put_label vbn metal2 [lindex $vbn_xs 0] $level(reference) [incr index]
put_label nd metal2 [lindex $bus_xs 0] $level(bus) [incr index]
put_label vdd metal2 {*}$gate(XSR) [incr index]
put_label vss metal2 [lindex [lsort -real $vss_xs] 0] $vss_y [incr index]

select top cell
gds write $out/dac_cascode.gds
quit -noprompt
