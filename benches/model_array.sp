maastim model: DAC group currents into node D held at the cathodic level

* The model bench puts the corner's header and the cells after this title.

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bench reference current with its own impedance
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p

* code bits, each through 1 kohm
vc0 c0_s 0 0
rc0 c0_s code0 1k
vc1 c1_s 0 0
rc1 c1_s code1 1k
vc2 c2_s 0 0
rc2 c2_s code2 1k
vc3 c3_s 0 0
rc3 c3_s code3 1k
vc4 c4_s 0 0
rc4 c4_s code4 1k
vc5 c5_s 0 0
rc5 c5_s code5 1k
vc6 c6_s 0 0
rc6 c6_s code6 1k
vc7 c7_s 0 0
rc7 c7_s code7 1k

* node D at the electrode's mid-rail level, the source takes the array current
vnd nd 0 {vcc/2}

xbias vbn vcn vdum vcp vdd vcc 0 bias
xarray d0 d1 d2 d3 d4 d5 d6 d7 dref vbn 0 dac_array
xcascode d0 d1 d2 d3 d4 d5 d6 d7 dref code0 code1 code2 code3 code4 code5 code6 code7 vcn vbn nd vdd 0 dac_cascode

.csparam logic_high = {vdd}
.csparam nd_level = {vcc/2}
.csparam iref_level = 12.549u

.control
save vnd#branch vcc#branch vbn nd

* code 0: leakage, bias supply and the reference leg
op
let i_code0 = -i(vnd)
let i_vcc = -i(vcc)
let v_vbn = v(vbn)
let i_reference = iref_level - v(vbn) / 100meg
let v_nd = v(nd)
print i_code0 i_vcc v_vbn i_reference v_nd

* each group alone
alter vc0 dc=$&logic_high
op
let i_code1 = -i(vnd)
print i_code1
alter vc0 dc=0
alter vc1 dc=$&logic_high
op
let i_code2 = -i(vnd)
print i_code2
alter vc1 dc=0
alter vc2 dc=$&logic_high
op
let i_code4 = -i(vnd)
print i_code4
alter vc2 dc=0
alter vc3 dc=$&logic_high
op
let i_code8 = -i(vnd)
print i_code8
alter vc3 dc=0
alter vc4 dc=$&logic_high
op
let i_code16 = -i(vnd)
print i_code16
alter vc4 dc=0
alter vc5 dc=$&logic_high
op
let i_code32 = -i(vnd)
print i_code32
alter vc5 dc=0
alter vc6 dc=$&logic_high
op
let i_code64 = -i(vnd)
print i_code64
alter vc6 dc=0
alter vc7 dc=$&logic_high
op
let i_code128 = -i(vnd)
print i_code128

* code 255, then node D 50 mV either side
alter vc0 dc=$&logic_high
alter vc1 dc=$&logic_high
alter vc2 dc=$&logic_high
alter vc3 dc=$&logic_high
alter vc4 dc=$&logic_high
alter vc5 dc=$&logic_high
alter vc6 dc=$&logic_high
op
let i_code255 = -i(vnd)
let v_vbn_full = v(vbn)
let i_reference_full = iref_level - v(vbn) / 100meg
print i_code255 v_vbn_full i_reference_full
let nd_low = nd_level - 0.05
alter vnd dc=$&nd_low
op
let i_nd_low = -i(vnd)
let v_nd_low = v(nd)
print i_nd_low v_nd_low
let nd_high = nd_level + 0.05
alter vnd dc=$&nd_high
op
let i_nd_high = -i(vnd)
let v_nd_high = v(nd)
print i_nd_high v_nd_high

* 1 % more bench current, for the reference input's conductance
alter vnd dc=$&nd_level
let iref_high = 1.01 * iref_level
alter iref dc=$&iref_high
op
let v_vbn_up = v(vbn)
let i_reference_up = 1.01 * iref_level - v(vbn) / 100meg
print v_vbn_up i_reference_up
.endc
.end
