maastim output compliance, code 255, electrode swept over vcc/2 +- 1.05 V

.include $ROOT/cells/stim_channel.spice
.include $ROOT/benches/output_stage.inc

.csparam logic_high = {vdd}
.csparam vcc_level = {vcc}

* supplies, electrode forced by a swept source
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vret ret 0 {vcc/2}
vhold elec 0 {vcc/2}

* bench reference current with its own impedance
iref 0 iref 12.549u
rref iref 0 100meg
cref iref 0 5p

* code 255 through 1 kohm
vcode code_s 0 {vdd}
rc0 code_s code0 1k
rc1 code_s code1 1k
rc2 code_s code2 1k
rc3 code_s code3 1k
rc4 code_s code4 1k
rc5 code_s code5 1k
rc6 code_s code6 1k
rc7 code_s code7 1k

* switch gates of the phase, as the level shifters and segment select drive them
vcat cat_drive 0 0
vano ano_drive 0 0
vpark park_drive 0 0
vout out_drive 0 {vcc}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 elec ret cat_drive ano_drive park_drive out_drive output_stage

.include $ROOT/benches/dc_start.inc

.control
save vhold#branch elec vcc xdut.vcp xdut.vcn xdut.vdum xdut.dref xdut.mi
let low = vcc_level / 2 - 1.05
let high = vcc_level / 2 + 1.05
let step = 0.021

* cathodic, guesses seeded at mid-rail
alter vcat dc=$&vcc_level
alter vpark dc=$&logic_high
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
alter vcat dc=$&vcc_level
alter vpark dc=$&logic_high
dc vhold $&low $&high $&step
let i_cat = -i(vhold)
let velec = v(elec)

* anodic, guesses seeded at mid-rail
alterparam start_cathodic = 0
reset
alter vano dc=$&vcc_level
alter vout dc=0
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
alter vano dc=$&vcc_level
alter vout dc=0
dc vhold $&low $&high $&step
let i_ano = i(vhold)
let i_cat = dc1.i_cat
let velec = v(elec)

setscale velec
set wr_singlescale
set wr_vecnames
wrdata compliance.dat i_cat i_ano
.endc
.end
