maastim DAC linearity, full sweep of every code in both phases, electrode held at vcc/2

.include $ROOT/cells/stim_channel.spice
.include $ROOT/benches/output_stage.inc

.csparam logic_high = {vdd}
.param logic_high = {vdd}
.csparam vcc_level = {vcc}

* supplies, electrode held at mid-rail
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vret ret 0 {vcc/2}
vhold elec 0 {vcc/2}

* bench reference current with its own impedance
iref 0 iref 12.549u
rref iref 0 100meg
cref iref 0 5p

* Every code in one DC sweep of vcode; each bit source takes its bit of the swept
* value, so the solver continues from the previous code instead of a fresh op.
vcode code_v 0 0
bc0 c0_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 1) - 2 * floor((v(code_v) + 0.5) / 2))
bc1 c1_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 2) - 2 * floor((v(code_v) + 0.5) / 4))
bc2 c2_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 4) - 2 * floor((v(code_v) + 0.5) / 8))
bc3 c3_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 8) - 2 * floor((v(code_v) + 0.5) / 16))
bc4 c4_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 16) - 2 * floor((v(code_v) + 0.5) / 32))
bc5 c5_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 32) - 2 * floor((v(code_v) + 0.5) / 64))
bc6 c6_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 64) - 2 * floor((v(code_v) + 0.5) / 128))
bc7 c7_s 0 v = logic_high * (floor((v(code_v) + 0.5) / 128) - 2 * floor((v(code_v) + 0.5) / 256))

* code bits, each through 1 kohm
rc0 c0_s code0 1k
rc1 c1_s code1 1k
rc2 c2_s code2 1k
rc3 c3_s code3 1k
rc4 c4_s code4 1k
rc5 c5_s code5 1k
rc6 c6_s code6 1k
rc7 c7_s code7 1k

* switch gates of the phase, as the level shifters and segment select drive them
vcat cat_drive 0 {vcc}
vano ano_drive 0 0
vpark park_drive 0 {logic_high}
vout out_drive 0 {vcc}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 elec ret cat_drive ano_drive park_drive out_drive output_stage

.include $ROOT/benches/dc_start.inc

.control
save vhold#branch code_v vcc xdut.vcp xdut.vcn xdut.vdum xdut.dref xdut.mi

* cathodic, guesses seeded at full scale
alter vcode dc=255
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
dc vcode 0 255 1
let i_cat = -i(vhold)

* anodic, guesses seeded at full scale
alterparam start_cathodic = 0
reset
alter vcat dc=0
alter vpark dc=0
alter vano dc=$&vcc_level
alter vout dc=0
alter vcode dc=255
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
alter vcat dc=0
alter vpark dc=0
alter vano dc=$&vcc_level
alter vout dc=0
dc vcode 0 255 1
let i_ano = i(vhold)
let i_cat = dc1.i_cat
let code = v(code_v)
setscale code
set wr_singlescale
set wr_vecnames
wrdata dnl.dat i_cat i_ano
.endc
.end
