maastim anodic_mirror gain at 400 uA, output held at vcc/2, equal and quarter modes

.include $ROOT/cells/dac_array.spice
.include $ROOT/cells/dac_cascode.spice
.include $ROOT/cells/bias.spice

.option reltol=1e-5

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* vcp from the bias chain at code 0, node D held
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p
vnd nd 0 {vcc/2}
xbias vbn vcn vdum vcp vdd vcc 0 bias
xarray d0 d1 d2 d3 d4 d5 d6 d7 dref vbn 0 dac_array
xcascode d0 d1 d2 d3 d4 d5 d6 d7 dref 0 0 0 0 0 0 0 0 vcn vbn nd vdd 0 dac_cascode

* ideal full-scale input, electrode at the return level, keep-alive off
iin mi 0 400u
vout out 0 {vcc/2}
vpark park 0 0

* half A in, half B out
vgia ia_g 0 0
vgib ib_g 0 {vcc}
vgoa0 oa0_g 0 {vcc}
vgoa1 oa1_g 0 {vcc}
vgoa2 oa2_g 0 {vcc}
vgoa3 oa3_g 0 {vcc}
vgob0 ob0_g 0 0
vgob1 ob1_g 0 0
vgob2 ob2_g 0 0
vgob3 ob3_g 0 0

xmirror mi out vcp park vbn vcc 0 ia_g ib_g oa0_g oa1_g oa2_g oa3_g ob0_g ob1_g ob2_g ob3_g anodic_mirror

.nodeset v(mi)={vcc - 1.2} v(vcp)={vcc - 1.9}

.control
op
let gain_error_pct = (i(vout) / 400u - 1) * 100
let mi_v = v(mi)
let vcp_v = v(vcp)
let off = v(vcc)
print gain_error_pct mi_v vcp_v

* quarter mode: segment B0 alone drives the output
alter vgob1 dc=$&off
alter vgob2 dc=$&off
alter vgob3 dc=$&off
op
let quarter_error_pct = (4 * i(vout) / 400u - 1) * 100
print quarter_error_pct
.endc
.end
