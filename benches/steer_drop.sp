maastim steer drops at 400 uA: dummy diode in standby, M_cat in a cathodic phase

.include $ROOT/cells/bias.spice

vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* bench reference current with its own impedance
iref 0 vbn 12.549u
rref vbn 0 100meg
cref vbn 0 5p
xbias vbn vcn vdum vcp vdd vcc 0 bias

* full-scale array current out of node D, electrode and mirror input held
ind nd 0 400u
velec elec 0 {vcc / 2}
vmi mi 0 {vcc - 1}
vcat cat_g 0 0
vano ano_g 0 0

xsteer nd elec mi vdum vcp cat_g ano_g vdd 0 steer

.control
op
let dummy_drop_v = v(vdd) - v(xsteer.dmy)
print dummy_drop_v
let drive = v(vcc)
alter vcat dc = $&drive
op
let cat_drop_mv = (v(elec) - v(nd)) * 1e3
print cat_drop_mv
.endc
.end
