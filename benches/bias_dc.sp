maastim bias block alone, driven by iref through the channel's reference leg

.include $ROOT/cells/dac_array.spice
.include $ROOT/cells/dac_cascode.spice

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bench reference current with its own impedance
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p

* code 0, so only the reference units carry current
vcode code_s 0 0
rc0 code_s code0 1k
rc1 code_s code1 1k
rc2 code_s code2 1k
rc3 code_s code3 1k
rc4 code_s code4 1k
rc5 code_s code5 1k
rc6 code_s code6 1k
rc7 code_s code7 1k
vnd nd 0 1.0

xbias vbn vcn vdum vcp vdd vcc 0 bias
xarray d0 d1 d2 d3 d4 d5 d6 d7 dref vbn 0 dac_array
xcascode d0 d1 d2 d3 d4 d5 d6 d7 dref code0 code1 code2 code3 code4 code5 code6 code7 vcn vbn nd vdd 0 dac_cascode

.control
op
let vbn_v = v(vbn)
let vcn_v = v(vcn)
let vdum_v = v(vdum)
let vcp_v = v(vcp)
let dref_v = v(dref)
let vcp_drop_v = v(vcc) - v(vcp)
let standby_margin_v = v(xbias.ndm) - v(dref)
print vbn_v vcn_v vdum_v vcp_v dref_v vcp_drop_v standby_margin_v
.endc
.end
