# steer layout: dummy side, steering pair and input cascode, run by "make layout"

drc off
set out build/layout
file mkdir $out

# Generated cell geometry in um, gate contacts on top only (topc 1, botc 0). The
# diffusion sits "offset" below the cell origin, gate pads start "pad" above the
# diffusion, the cell outline is "margin_x" wider than the diffusion and "margin_y"
# taller than the nominal finger, and the metal1 of the guard ring lies "inset" inside it.
set geometry(sky130_fd_pr__nfet_g5v0d10v5) {offset -0.155 pad 0.16 margin_x 0.855 margin_y 1.14 inset 0.215}
set geometry(sky130_fd_pr__pfet_01v8_lvt) {offset -0.18 pad 0.205 margin_x 0.69 margin_y 0.92 inset 0.15}

# drawing helpers, coordinates in um
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc via1_at {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# metal3 line at x from the lowest to the highest y given, with a via2 at each
proc riser {x ys} {
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.3}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.3}] [expr {[lindex $ys end] + 0.3}]
    foreach y $ys {
        via2_at $x $y
    }
}

proc put_label {net layer x y {index 0}} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    if {$index > 0} {
        port make $index
    }
}

# One device from the kit's generator with its own guard ring, centred at x y.
# Even diffusion strips are the source and odd ones the drain. Each terminal gets
# metal2 bars across the whole ring (source and drain alternate up the fingers, the
# gate bar runs over the gate pads), and the bar heights are kept in the arrays
# source, drain and gate under the device's name for the risers.
proc device {name type w l nf x y} {
    global geometry source drain gate ring
    set parameters [dict merge [sky130::${type}_defaults] \
        [list w [expr {double($w) / $nf}] l $l nf $nf guard 1 topc 1 botc 0 \
             viagb 50 viagt 50 viagl 50 viagr 50]]
    set cell [magic::gencell_makecell sky130::$type {*}$parameters]
    load steer
    getcell $cell child 0 0 parent ${x}um ${y}um
    identify $name

    dict with geometry($type) {}
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$l + 0.29}]
    set half_x [expr {($nf * $pitch + 0.29) / 2}]
    set bottom [expr {$y + $offset - $finger / 2}]
    set top [expr {$y + $offset + $finger / 2}]
    set left [expr {$x - $half_x - $margin_x + $inset}]
    set right [expr {$x + $half_x + $margin_x - $inset}]
    set ring($name) [list $left [expr {$y - $finger / 2 - $margin_y + $inset}] \
        $right [expr {$y + $finger / 2 + $margin_y - $inset}]]

    # gate pads joined in metal1, then up to the metal2 bar
    set pad_y [expr {$top + $pad}]
    set first_pad [expr {$x - $half_x + 0.145 + $pitch / 2}]
    set last_pad [expr {$first_pad + ($nf - 1) * $pitch}]
    set pad_half [expr {($l - 0.04) / 2}]
    rect m1 [expr {$first_pad - $pad_half}] $pad_y [expr {$last_pad + $pad_half}] [expr {$pad_y + 0.33}]
    set gate_y [expr {$pad_y + 0.165}]
    rect m2 $left [expr {$gate_y - 0.16}] $right [expr {$gate_y + 0.16}]
    for {set i 0} {$i < $nf} {incr i} {
        rect via1 [expr {$first_pad + $i * $pitch - 0.13}] [expr {$gate_y - 0.13}] \
            [expr {$first_pad + $i * $pitch + 0.13}] [expr {$gate_y + 0.13}]
    }
    set gate($name) $gate_y

    # source and drain bars, one pair for every 10 um of finger
    set pairs [expr {max(1, int($finger / 10))}]
    set slot [expr {($finger - 0.6) / (2 * $pairs)}]
    set source($name) {}
    set drain($name) {}
    for {set k 0} {$k < 2 * $pairs} {incr k} {
        set bar_y [expr {$bottom + 0.3 + ($k + 0.5) * $slot}]
        rect m2 $left [expr {$bar_y - 0.2}] $right [expr {$bar_y + 0.2}]
        set parity [expr {$k % 2}]
        lappend [expr {$parity ? "drain" : "source"}]($name) $bar_y
        for {set i $parity} {$i <= $nf} {incr i 2} {
            via1_at [expr {$x - $half_x + 0.145 + $i * $pitch}] $bar_y
        }
    }
}

# Bars of a device stretched sideways to x, so a riser outside its ring can reach them.
proc stretch {name terminal to_x} {
    global source drain gate ring
    lassign $ring($name) left bottom right top
    foreach bar_y [set ${terminal}($name)] {
        rect m2 [expr {min($left, $to_x - 0.3)}] [expr {$bar_y - 0.2}] \
            [expr {max($right, $to_x + 0.3)}] [expr {$bar_y + 0.2}]
    }
}

load steer
box values 0 0 0 0

# Rows leave 1 um between the outlines of the thick-oxide cells and 2.5 um between
# the load's nwell and the thick-oxide marker of M_dum.
set pair_x 2.8
set cascode_y 0
set pair_y 25.78
set dummy_y 51.56
set load_y 83.62
device XMK sky130_fd_pr__nfet_g5v0d10v5 200 0.5 8 $pair_x $cascode_y
device XMC sky130_fd_pr__nfet_g5v0d10v5 40 0.5 2 -$pair_x $pair_y
device XMA sky130_fd_pr__nfet_g5v0d10v5 40 0.5 2 $pair_x $pair_y
device XMD sky130_fd_pr__nfet_g5v0d10v5 200 0.5 8 0 $dummy_y
device XDL sky130_fd_pr__pfet_01v8_lvt 300 0.35 10 0 $load_y

# Node D is one riser on the axis. The pair's source bars run in to it from either
# side over the same length, so M_cat and M_ano see the same wiring.
stretch XMC source 0
stretch XMA source 0
riser 0 [concat $source(XMC) $source(XMD)]
set outer_x [expr {$pair_x + 0.6}]
riser -$outer_x $drain(XMC)
riser $outer_x [concat $drain(XMA) $source(XMK)]

# dummy side and its diode load
set dummy_x -1.5
riser $dummy_x [concat $drain(XMD) $drain(XDL) $gate(XDL)]
riser 1.5 $source(XDL)

# source bars also tie the load's nwell ring to vdd
lassign $ring(XDL) left bottom right top
foreach bar_y $source(XDL) {
    via1_at [expr {$left + 0.13}] $bar_y
    via1_at [expr {$right - 0.13}] $bar_y
}

# mirror input
set input_x [expr {$pair_x - 1.5}]
riser $input_x $drain(XMK)

# Guard rings of the nfets joined in metal1, all on vss. The generator puts metal1
# only on the middle half of each ring side (full cover breaks mcon spacing at the
# corners), so the joins land there.
lassign $ring(XMC) c_left c_bottom c_right c_top
lassign $ring(XMA) a_left a_bottom a_right a_top
lassign $ring(XMD) d_left d_bottom d_right d_top
lassign $ring(XMK) k_left k_bottom k_right k_top
set middle [expr {($c_bottom + $c_top) / 2}]
rect m1 [expr {$c_right - 0.2}] [expr {$middle - 0.5}] [expr {$a_left + 0.2}] [expr {$middle + 0.5}]
rect m1 -2.75 [expr {$c_top - 0.2}] -1.3 [expr {$d_bottom + 0.2}]
rect m1 1.3 [expr {$a_top - 0.2}] 2.75 [expr {$d_bottom + 0.2}]
rect m1 2.3 [expr {$k_top - 0.2}] 3.3 [expr {$a_bottom + 0.2}]

# labels: ports in schematic order, then the inner nets that benches probe
put_label nd metal3 0 [lindex $source(XMD) 0] 1
put_label elec metal3 -$outer_x [lindex $drain(XMC) 0] 2
put_label mi metal3 $input_x [lindex $drain(XMK) 0] 3
put_label vdum metal2 [expr {$d_right - 0.5}] $gate(XMD) 4
put_label vcp metal2 [expr {$k_right - 0.5}] $gate(XMK) 5
put_label cat_g metal2 [expr {$c_left + 0.5}] $gate(XMC) 6
put_label ano_g metal2 [expr {$a_right - 0.5}] $gate(XMA) 7
put_label vdd metal3 1.5 [lindex $source(XDL) 0] 8
set tab_y [expr {($k_bottom + $k_top) / 2}]
rect m1 $k_left [expr {$tab_y - 0.5}] [expr {$k_left + 0.23}] [expr {$tab_y + 0.5}]
put_label vss metal1 [expr {$k_left + 0.1}] $tab_y 9
put_label dmy metal3 $dummy_x [lindex $drain(XMD) 0]
put_label ma metal3 $outer_x [lindex $drain(XMA) 0]

select top cell
gds write $out/steer.gds
quit -noprompt
