maastim dac_cascode group drain voltages, code 255, node D held at 1 V

.include $ROOT/cells/dac_array.spice
.include $ROOT/cells/bias.spice

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bench reference current with its own impedance
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p

* code 255, each pin through 1 kohm
vcode code_s 0 {vdd}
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
let high = v(dref)
let low = v(dref)
foreach node d0 d1 d2 d3 d4 d5 d6 d7
  if v($node) > high
    let high = v($node)
  end
  if v($node) < low
    let low = v($node)
  end
end
let drain_spread_mv = (high - low) * 1e3
let fs_ua = -i(vnd) * 1e6
print drain_spread_mv fs_ua
.endc
.end
