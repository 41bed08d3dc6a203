# anodic_mirror layout: one row of PMOS in a single nwell, run by "make layout"

drc off
set out build/layout
file mkdir $out

# device kinds: generator, w, l, nf
# Fingers are wide because every finger becomes a device in every channel transient.
# Each segment is two 87.5 um parts and each cascode four 200 um fingers. Gates are
# contacted at the top only, so the source and drain strips can run straight down past
# the device into the routing channel below.
set kinds {
    segment  {pfet_g5v0d10v5 87.5 2 1}
    switch   {pfet_g5v0d10v5 25 0.5 1}
    cascode  {pfet_g5v0d10v5 200 1 4}
    hv_sink  {nfet_g5v0d10v5 0.42 0.5 1}
    lv_sink  {nfet_01v8 2.4 8 1}
    follower {nfet_05v0_nvt 10 0.9 1}
    hv_copy  {nfet_g5v0d10v5 1 4 1}
    hv_sink8 {nfet_g5v0d10v5 8 4 1}
    p_copy   {pfet_g5v0d10v5 0.42 4 1}
}
foreach {kind spec} $kinds {
    lassign $spec device w l nf
    set generator sky130::sky130_fd_pr__$device
    set parameters [dict merge [${generator}_defaults] [list w $w l $l nf $nf guard 0 topc 1 botc 0]]
    set cell($kind) [magic::gencell_makecell $generator {*}$parameters]
    set width($kind) [expr {double($w)}]
    set pitch($kind) [expr {$l + 0.29}]
    set fingers($kind) $nf
    set gate_half($kind) [expr {$l / 2.0 - 0.02}]
    set half_diff($kind) [expr {$nf * ($l + 0.29) / 2.0 + 0.145}]
    set gate_low($kind) [expr {[string match pfet* $device] ? 0.205 : 0.16}]

    # With one gate contact the generator centres the cell on its bounding box, not on
    # the channel, so the diffusion's own offset is measured here.
    load $cell($kind)
    select top cell
    select area [dict get {pfet_g5v0d10v5 mvpdiff nfet_g5v0d10v5 mvndiff nfet_05v0_nvt mvndiff nfet_01v8 ndiff} $device]
    lassign [select bbox] x1 y1 x2 y2
    set offset($kind) [expr {($y1 + $y2) / 2.0 * $w / ($y2 - $y1)}]
}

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
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc tap_line {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.3}] [expr {$y1 - 0.3}] [expr {$x2 + 0.3}] [expr {$y2 + 0.3}]
    rect li [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect m1 [expr {$x1 - 0.205}] [expr {$y1 - 0.205}] [expr {$x2 + 0.205}] [expr {$y2 + 0.205}]
    rect $contact [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
    rect mcon [expr {$x1 - 0.125}] [expr {$y1 - 0.125}] [expr {$x2 + 0.125}] [expr {$y2 + 0.125}]
}

proc track {net x1 x2} {
    global track_y track_width
    set h [expr {$track_width($net) / 2}]
    rect m2 $x1 [expr {$track_y($net) - $h}] $x2 [expr {$track_y($net) + $h}]
}

# Segment row, from the centre outwards on either side. The two parts of every segment
# sit mirror-symmetric about the centre, so each segment on its own (the quarter mode's
# output) has its centroid there. The half order A B B A B A A B gives both halves the
# same sum of distances and of squared distances, so a linear or parabolic gradient, and
# the drop along the vcc bus fed from both ends, cancels between input and output half.
set segment_order {A0 B0 B1 A1 B2 A2 A3 B3}

# Left side from its outer end inwards, one entry each: name kind strip nets gate.
# The right side is its mirror image with half B's switches.
set left_cascodes {
    {CI0 cascode {j0 mi j0 mi j0} cg}
    {CO0 cascode {k0 out k0 out k0} cg}
    {CI1 cascode {j1 mi j1 mi j1} cg}
    {CO1 cascode {k1 out k1 out k1} cg}
}
set left_switches {
    {IA0 switch {sa0 j0} ia_g}
    {OA0 switch {sa0 k0} oa0_g}
    {IA1 switch {sa1 j1} ia_g}
    {OA1 switch {sa1 k1} oa1_g}
    {IA2 switch {sa2 j2} ia_g}
    {OA2 switch {sa2 k2} oa2_g}
    {IA3 switch {sa3 j3} ia_g}
    {OA3 switch {sa3 k3} oa3_g}
}
set right_cascodes {
    {CI2 cascode {j2 mi j2 mi j2} cg}
    {CO2 cascode {k2 out k2 out k2} cg}
    {CI3 cascode {j3 mi j3 mi j3} cg}
    {CO3 cascode {k3 out k3 out k3} cg}
}
set right_switches {
    {IB0 switch {sb0 j0} ib_g}
    {OB0 switch {sb0 k0} ob0_g}
    {IB1 switch {sb1 j1} ib_g}
    {OB1 switch {sb1 k1} ob1_g}
    {IB2 switch {sb2 j2} ib_g}
    {OB2 switch {sb2 k2} ob2_g}
    {IB3 switch {sb3 j3} ib_g}
    {OB3 switch {sb3 k3} ob3_g}
}

# Dummy segments at both ends have gate, drain and source on vcc.
set left_segments {{DL segment {vcc vcc} vcc}}
foreach segment [lreverse $segment_order] {
    set net s[string tolower $segment]
    lappend left_segments [list ${segment}_left segment [list vcc $net] mi]
}
set right_segments {}
foreach segment $segment_order {
    set net s[string tolower $segment]
    lappend right_segments [list ${segment}_right segment [list $net vcc] mi]
}
lappend right_segments {DR segment {vcc vcc} vcc}

proc mirrored {entries} {
    set result {}
    foreach entry [lreverse $entries] {
        lassign $entry name kind strips gate
        lappend result [list $name $kind [lreverse $strips] $gate]
    }
    return $result
}

# The follower's current copy sits at the right end, outside the symmetric part.
set groups [list $left_cascodes $left_switches $left_segments \
    $right_segments [mirrored $right_switches] [mirrored $right_cascodes] \
    {{Q p_copy {vcc nq} vcp}}]

# x positions, 2 um between diffusions with an nwell tap in every gap
set gap 2.0
set row {}
set x 0
foreach entry [concat {*}$groups] {
    set kind [lindex $entry 1]
    set x [expr {$x + $half_diff($kind)}]
    lappend row [concat $entry $x]
    set x [expr {$x + $half_diff($kind) + $gap}]
}
set row_half [expr {($x - $gap) / 2}]
set shifted {}
foreach entry $row {
    lset entry 4 [format %.3f [expr {[lindex $entry 4] - $row_half}]]
    lappend shifted $entry
}
set row $shifted

# Routing channels: source and drain nets below the row, gate nets above it. The vcc
# track is wide because every segment's source current runs along it.
set bottom_nets {vcc sa0 sa1 sa2 sa3 sb0 sb1 sb2 sb3 j0 j1 j2 j3 k0 k1 k2 k3 mi out nq}
set top_nets {cg vcp mi_gate vcc_gate ia_g ib_g oa0_g oa1_g oa2_g oa3_g ob0_g ob1_g ob2_g ob3_g}
foreach net [concat $bottom_nets $top_nets] {
    set track_width($net) 0.4
}
set track_width(vcc) 2.0
set track_width(mi) 0.6
set track_width(out) 0.6
set track_width(mi_gate) 0.6

set y -1.0
foreach net $bottom_nets {
    set track_y($net) [expr {$y - $track_width($net) / 2}]
    set y [expr {$y - $track_width($net) - 0.5}]
}
set channel_bottom [expr {$y + 0.5}]

set tallest 0
foreach kind {segment switch cascode p_copy} {
    set tallest [expr {max($tallest, $width($kind))}]
}
set y [expr {$tallest + 1.0}]
foreach net $top_nets {
    set track_y($net) [expr {$y + $track_width($net) / 2}]
    set y [expr {$y + $track_width($net) + 0.5}]
}
set channel_top [expr {$y - 0.5}]

load anodic_mirror
box values 0 0 0 0

# devices, diffusion bottoms at y = 0
foreach entry $row {
    lassign $entry name kind strips gate x
    getcell $cell($kind) child 0 0 parent ${x}um [expr {$width($kind) / 2 - $offset($kind)}]um
    identify $name
}

# Each strip runs down in metal1 to its net's track and meets it with a via.
foreach entry $row {
    lassign $entry name kind strips gate x
    set index 0
    foreach net $strips {
        set strip_x [expr {$x + ($index - $fingers($kind) / 2.0) * $pitch($kind)}]
        rect m1 [expr {$strip_x - 0.115}] [expr {$track_y($net) - 0.16}] [expr {$strip_x + 0.115}] [expr {min(0.5, $width($kind) - 0.1)}]
        via1_at $strip_x $track_y($net)
        lappend strip_span($net) $strip_x
        incr index
    }
}

# Gate contacts of each device joined in metal1 and taken up to the gate tracks.
foreach entry $row {
    lassign $entry name kind strips gate x
    set net [string map {mi mi_gate vcc vcc_gate} $gate]
    set low [expr {$width($kind) + $gate_low($kind)}]
    set high [expr {$low + 0.23}]
    set reach [expr {($fingers($kind) - 1) * $pitch($kind) / 2 + $gate_half($kind)}]
    rect m1 [expr {$x - $reach}] $low [expr {$x + $reach}] $high
    set half [expr {min(0.2, $gate_half($kind))}]
    rect m1 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$track_y($net) + 0.16}]
    via1_at $x $track_y($net)
    lappend strip_span($net) $x
}

# Nets that leave the nwell for the follower below it drop in metal3.
set cg_drop_x 2.0
lappend strip_span(cg) $cg_drop_x
set q_x [lindex [lsearch -inline -index 0 $row Q] 4]
set nq_drop_x [expr {$q_x + $pitch(p_copy) / 2 + 1.0}]
lappend strip_span(nq) $nq_drop_x

# tracks, each as long as its connections
set ring_left [expr {-$row_half - 2.0}]
set ring_right [expr {$row_half + 2.0}]
set ring_bottom [expr {$channel_bottom - 1.5}]
set ring_top [expr {$channel_top + 1.5}]
foreach net [concat $bottom_nets $top_nets] {
    set span [lsort -real $strip_span($net)]
    set h [expr {$track_width($net) / 2}]
    set x1 [expr {[lindex $span 0] - 0.3}]
    set x2 [expr {[lindex $span end] + 0.3}]
    if {$net in {vcc vcc_gate}} {
        set x1 [expr {$ring_left - 0.3}]
        set x2 [expr {$ring_right + 0.3}]
    }
    rect m2 $x1 [expr {$track_y($net) - $h}] $x2 [expr {$track_y($net) + $h}]
}

# The gap taps keep every point of p diffusion within a few um of an nwell tap (LU.3).
for {set k 1} {$k < [llength $row]} {incr k} {
    lassign [lindex $row [expr {$k - 1}]] name kind strips gate x
    set left [expr {$x + $half_diff($kind)}]
    set height $width($kind)
    lassign [lindex $row $k] name kind strips gate x
    set tap_x [expr {($left + $x - $half_diff($kind)) / 2}]
    set height [expr {max($height, $width($kind))}]
    tap_line mvnsd mvnsc $tap_x 0.3 $tap_x [expr {$height - 0.3}]
    rect m1 [expr {$tap_x - 0.115}] [expr {$track_y(vcc) - 0.16}] [expr {$tap_x + 0.115}] 0.5
    via1_at $tap_x $track_y(vcc)
}

# nwell tap ring at vcc around the whole row and both channels
tap_line mvnsd mvnsc $ring_left $ring_bottom $ring_right $ring_bottom
tap_line mvnsd mvnsc $ring_left $ring_top $ring_right $ring_top
tap_line mvnsd mvnsc $ring_left $ring_bottom $ring_left $ring_top
tap_line mvnsd mvnsc $ring_right $ring_bottom $ring_right $ring_top
rect nwell [expr {$ring_left - 1.0}] [expr {$ring_bottom - 1.0}] [expr {$ring_right + 1.0}] [expr {$ring_top + 1.0}]
foreach net {vcc vcc_gate} {
    set count [expr {max(1, int($track_width($net) / 0.6))}]
    foreach ring_x [list $ring_left $ring_right] {
        for {set k 0} {$k < $count} {incr k} {
            via1_at $ring_x [expr {$track_y($net) + ($k - ($count - 1) / 2.0) * 0.6}]
        }
    }
}

# mi joins the cascode drains below to the segment gates above, up the centre line
set mirror_x 0
rect m3 [expr {$mirror_x - 0.3}] [expr {$track_y(mi) - 0.3}] [expr {$mirror_x + 0.3}] [expr {$track_y(mi_gate) + 0.3}]
via2_at $mirror_x $track_y(mi)
via2_at $mirror_x $track_y(mi_gate)

# Keep-alive pair in the substrate below the nwell, with its own vss tap ring. The
# nwell edge and the HV sink keep well over the HV spacing from every tap and diffusion.
set sink_top [expr {$ring_bottom - 6.5}]
set park_y [expr {$ring_bottom - 4.0}]
set vbn_y [expr {$ring_bottom - 4.8}]
set hv_x -3.0
set lv_x 6.0
getcell $cell(hv_sink) child 0 0 parent ${hv_x}um [expr {$sink_top - $width(hv_sink) / 2 - $offset(hv_sink)}]um
identify KC
getcell $cell(lv_sink) child 0 0 parent ${lv_x}um [expr {$sink_top - $width(lv_sink) / 2 - $offset(lv_sink)}]um
identify KA

set ka_y [expr {$sink_top - $width(lv_sink) - 1.5}]
set vss_y [expr {$ka_y - 1.0}]
set sink_mi_y [expr {$vss_y - 1.0}]
set sink_strips [list \
    [list [expr {$hv_x - $pitch(hv_sink) / 2}] $sink_mi_y $width(hv_sink)] \
    [list [expr {$hv_x + $pitch(hv_sink) / 2}] $ka_y $width(hv_sink)] \
    [list [expr {$lv_x - $pitch(lv_sink) / 2}] $ka_y $width(lv_sink)] \
    [list [expr {$lv_x + $pitch(lv_sink) / 2}] $vss_y $width(lv_sink)]]
foreach strip $sink_strips {
    lassign $strip strip_x y height
    rect m1 [expr {$strip_x - 0.115}] [expr {$y - 0.16}] [expr {$strip_x + 0.115}] [expr {$sink_top - $height + 0.1}]
    via1_at $strip_x $y
}

foreach {x gate_y kind} [list $hv_x $park_y hv_sink $lv_x $vbn_y lv_sink] {
    set low [expr {$sink_top + $gate_low($kind)}]
    set half [expr {min(0.2, $gate_half($kind))}]
    rect m1 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$gate_y + 0.16}]
    via1_at $x $gate_y
}

# Cascode gate follower and its current copy, right of the keep-alive pair in the same
# tap ring. Their gates sit on two tracks above them, their drains and sources on three
# tracks below, and vss on the keep-alive's vss track.
set copy1_x 19.0
set copy2_x 25.0
set follower_x 33.0
set mi_drop_x 30.0
set cg_land_x 35.5
set vcc_drop_x 38.0
set nq_land_x 41.0
set fol_mi_y $park_y
set fol_nq_y $vbn_y
set fol_vcc_y [expr {$sink_top - $width(follower) - 1.2}]
set fol_cg_y [expr {$fol_vcc_y - 0.9}]
set fol_nq_low_y [expr {$fol_cg_y - 0.9}]
foreach {name kind x} [list N1 hv_copy $copy1_x N2 hv_sink8 $copy2_x F follower $follower_x] {
    getcell $cell($kind) child 0 0 parent ${x}um [expr {$sink_top - $width($kind) / 2 - $offset($kind)}]um
    identify $name
}
set follower_strips [list \
    [list [expr {$copy1_x - $pitch(hv_copy) / 2}] $fol_nq_low_y $width(hv_copy)] \
    [list [expr {$copy1_x + $pitch(hv_copy) / 2}] $vss_y $width(hv_copy)] \
    [list [expr {$copy2_x - $pitch(hv_sink8) / 2}] $fol_cg_y $width(hv_sink8)] \
    [list [expr {$copy2_x + $pitch(hv_sink8) / 2}] $vss_y $width(hv_sink8)] \
    [list [expr {$follower_x - $pitch(follower) / 2}] $fol_vcc_y $width(follower)] \
    [list [expr {$follower_x + $pitch(follower) / 2}] $fol_cg_y $width(follower)]]
foreach strip $follower_strips {
    lassign $strip strip_x y height
    rect m1 [expr {$strip_x - 0.115}] [expr {$y - 0.16}] [expr {$strip_x + 0.115}] [expr {$sink_top - $height + 0.1}]
    via1_at $strip_x $y
}
foreach {x gate_y kind} [list $copy1_x $fol_nq_y hv_copy $copy2_x $fol_nq_y hv_sink8 $follower_x $fol_mi_y follower] {
    set low [expr {$sink_top + $gate_low($kind)}]
    set half [expr {min(0.2, $gate_half($kind))}]
    rect m1 [expr {$x - $half}] $low [expr {$x + $half}] [expr {$gate_y + 0.16}]
    via1_at $x $gate_y
}
rect m2 [expr {$mi_drop_x - 0.3}] [expr {$fol_mi_y - 0.2}] [expr {$follower_x + 0.3}] [expr {$fol_mi_y + 0.2}]
rect m2 [expr {$copy1_x - 0.3}] [expr {$fol_nq_y - 0.2}] [expr {$nq_land_x + 0.3}] [expr {$fol_nq_y + 0.2}]
rect m2 [expr {$follower_x - $pitch(follower) / 2 - 0.3}] [expr {$fol_vcc_y - 0.2}] [expr {$vcc_drop_x + 0.3}] [expr {$fol_vcc_y + 0.2}]
rect m2 [expr {$copy2_x - $pitch(hv_sink8) / 2 - 0.3}] [expr {$fol_cg_y - 0.2}] [expr {$cg_land_x + 0.3}] [expr {$fol_cg_y + 0.2}]
rect m2 [expr {$copy1_x - $pitch(hv_copy) / 2 - 0.3}] [expr {$fol_nq_low_y - 0.2}] [expr {$nq_land_x + 0.3}] [expr {$fol_nq_low_y + 0.2}]

# metal3 drops and jogs from the row's channels, in x order mi, cg, vcc, nq so none cross
set cg_jog_y [expr {$ring_bottom - 1.6}]
set nq_jog_y [expr {$ring_bottom - 2.0}]
set mi_jog_y [expr {$ring_bottom - 2.4}]
proc m3_walk {points} {
    set pairs {}
    foreach {x y} $points {lappend pairs [list $x $y]}
    for {set k 1} {$k < [llength $pairs]} {incr k} {
        lassign [lindex $pairs [expr {$k - 1}]] x1 y1
        lassign [lindex $pairs $k] x2 y2
        rect m3 [expr {min($x1, $x2) - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {max($y1, $y2) + 0.2}]
    }
}
m3_walk [list $cg_drop_x $track_y(cg) $cg_drop_x $cg_jog_y $cg_land_x $cg_jog_y $cg_land_x $fol_cg_y]
via2_at $cg_drop_x $track_y(cg)
via2_at $cg_land_x $fol_cg_y
m3_walk [list $mirror_x $mi_jog_y $mi_drop_x $mi_jog_y $mi_drop_x $fol_mi_y]
via2_at $mi_drop_x $fol_mi_y
m3_walk [list $vcc_drop_x $track_y(vcc) $vcc_drop_x $fol_vcc_y]
via2_at $vcc_drop_x $track_y(vcc)
via2_at $vcc_drop_x $fol_vcc_y
m3_walk [list $nq_drop_x $track_y(nq) $nq_drop_x $nq_jog_y $nq_land_x $nq_jog_y $nq_land_x $fol_nq_low_y]
via2_at $nq_drop_x $track_y(nq)
via2_at $nq_land_x $fol_nq_y
via2_at $nq_land_x $fol_nq_low_y

set sink_left -7.0
set sink_right 45.0
set sink_bottom [expr {min($sink_mi_y, $fol_nq_low_y) - 1.5}]
set sink_ring_top [expr {$ring_bottom - 2.8}]
tap_line psd psc $sink_left $sink_bottom $sink_right $sink_bottom
tap_line psd psc $sink_left $sink_ring_top $sink_right $sink_ring_top
tap_line psd psc $sink_left $sink_bottom $sink_left $sink_ring_top
tap_line psd psc $sink_right $sink_bottom $sink_right $sink_ring_top

rect m2 [expr {$hv_x - 0.5}] [expr {$ka_y - 0.2}] [expr {$lv_x - $pitch(lv_sink) / 2 + 0.3}] [expr {$ka_y + 0.2}]
rect m2 [expr {$lv_x + $pitch(lv_sink) / 2 - 0.3}] [expr {$vss_y - 0.2}] [expr {$sink_right + 0.3}] [expr {$vss_y + 0.2}]
via1_at $sink_right $vss_y
rect m2 [expr {$hv_x - $pitch(hv_sink) / 2 - 0.3}] [expr {$sink_mi_y - 0.3}] [expr {$mirror_x + 0.3}] [expr {$sink_mi_y + 0.3}]
rect m2 [expr {$hv_x - 0.3}] [expr {$park_y - 0.2}] 12.0 [expr {$park_y + 0.2}]
rect m2 [expr {$lv_x - 0.3}] [expr {$vbn_y - 0.2}] 12.0 [expr {$vbn_y + 0.2}]
rect m3 [expr {$mirror_x - 0.3}] [expr {$sink_mi_y - 0.3}] [expr {$mirror_x + 0.3}] [expr {$track_y(mi) + 0.3}]
via2_at $mirror_x $sink_mi_y

# port labels in the top cell, in the schematic's order
set ports {mi out vcp park vbn vcc vss ia_g ib_g oa0_g oa1_g oa2_g oa3_g ob0_g ob1_g ob2_g ob3_g}
set index 0
foreach net $ports {
    incr index
    switch $net {
        park {set spot [list 11.7 $park_y metal2]}
        vbn {set spot [list 11.7 $vbn_y metal2]}
        vss {set spot [list [expr {$sink_right + 0.17}] [expr {$sink_bottom + 1.0}] metal1]}
        default {
            set span [lsort -real $strip_span($net)]
            set spot [list [expr {[lindex $span 0] - 0.25}] $track_y($net) metal2]
        }
    }
    lassign $spot x y layer
    box values ${x}um ${y}um ${x}um ${y}um
    label $net c $layer
    port make $index
}

select top cell
gds write $out/anodic_mirror.gds
quit -noprompt
