maastim anodic mirror gain at codes 1, 4, 77 and 255, DAC path to the mirror, output at vcc/2

* The gains must agree to well under 0.3 %, which the default reltol does not promise.
.option reltol=1e-5
.csparam high = {vdd}

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bias as in the channel, bench reference current
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p
xbias vbn vcn vdum vcp vdd vcc 0 bias

* code pins through 1 kohm, set for each code below
vcode0 c0_s 0 0
vcode1 c1_s 0 0
vcode2 c2_s 0 0
vcode3 c3_s 0 0
vcode4 c4_s 0 0
vcode5 c5_s 0 0
vcode6 c6_s 0 0
vcode7 c7_s 0 0
rcode0 c0_s c0 1k
rcode1 c1_s c1 1k
rcode2 c2_s c2 1k
rcode3 c3_s c3 1k
rcode4 c4_s c4 1k
rcode5 c5_s c5 1k
rcode6 c6_s c6 1k
rcode7 c7_s c7 1k
xarray d0 d1 d2 d3 d4 d5 d6 d7 dref vbn 0 dac_array
xcascode d0 d1 d2 d3 d4 d5 d6 d7 dref c0 c1 c2 c3 c4 c5 c6 c7 vcn vbn nd vdd 0 dac_cascode

* steering pair in the anodic phase, gates through 1 kohm, electrode held apart from the output
vcat cat_s 0 0
rcat cat_s cat_g 1k
vano ano_s 0 {vcc}
rano ano_s ano_g 1k
velec elec 0 {vcc/2}
xsteer nd elec steer_mi vdum vcp cat_g ano_g vdd 0 steer

* mirror input current read between the pair and the mirror
vin mi steer_mi 0

* half A in, half B out, keep-alive off, output at the return level
vout out 0 {vcc/2}
vpark park 0 0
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

.nodeset v(mi)={vcc - 1.0} v(vcp)={vcc - 1.6} v(vcn)=1.66 v(vdum)=1.9

.control
save vout#branch vin#branch mi xmirror.cg xmirror.sa0 xmirror.sa1 xmirror.sa2 xmirror.sa3 xmirror.sb0 xmirror.sb1 xmirror.sb2 xmirror.sb3

* codes 1, 4, 77 and 255 as bit patterns, bit 0 first
setplot const
compose pattern values 1 0 0 0 0 0 0 0  0 0 1 0 0 0 0 0  1 0 1 1 0 0 1 0  1 1 1 1 1 1 1 1
let gains = vector(4)
let drains = vector(4)
let inputs = vector(4)
let shifts = vector(4)
let index = 0
foreach code 1 4 77 255
  foreach bit 0 1 2 3 4 5 6 7
    let level = const.high * const.pattern[8 * const.index + $bit]
    alter vcode$bit dc=$&level
  end
  op
  let a = (v(xmirror.sa0) + v(xmirror.sa1) + v(xmirror.sa2) + v(xmirror.sa3)) / 4
  let b = (v(xmirror.sb0) + v(xmirror.sb1) + v(xmirror.sb2) + v(xmirror.sb3)) / 4
  let const.gains[const.index] = i(vout) / i(vin)
  let const.drains[const.index] = abs(a - b) * 1000
  let const.inputs[const.index] = i(vin)
  let const.shifts[const.index] = v(mi) - v(xmirror.cg)
  destroy all
  setplot const
  let index = index + 1
end

let gain_spread_pct = (vecmax(gains) - vecmin(gains)) / vecmin(gains) * 100
let drain_split_mv = vecmax(drains)
print gains drains inputs shifts
let gain_1 = gains[0]
let gain_4 = gains[1]
let gain_77 = gains[2]
let gain_255 = gains[3]
print gain_1 gain_4 gain_77 gain_255
print gain_spread_pct drain_split_mv
.endc
.end
