maastim output compliance, code 255, electrode swept over vcc/2 +- 1.05 V

.include $ROOT/cells/stim_channel.spice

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

* code 255 and the phase enables, each through 1 kohm
vcode code_s 0 {vdd}
rc0 code_s code0 1k
rc1 code_s code1 1k
rc2 code_s code2 1k
rc3 code_s code3 1k
rc4 code_s code4 1k
rc5 code_s code5 1k
rc6 code_s code6 1k
rc7 code_s code7 1k
vcat cat_s 0 0
rcat cat_s cat_en 1k
vano ano_s 0 0
rano ano_s ano_en 1k
vren ren_s 0 {vdd}
rren ren_s ret_en 1k

* clock watch disarmed: no clock, out of reset, not busy
rclk 0 clk 1k
rrst vdd rst_n 1k
rbusy 0 busy 1k

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret clk rst_n busy halt over_cat over_ano clk_int 0 0 0 0 stim_channel

.include $ROOT/benches/dc_start.inc
.include $ROOT/benches/dc_drive.inc

.control
save vhold#branch elec xdut.cat_g xdut.ano_g xdut.pu_g vcc xdut.vcp xdut.vcn xdut.vdum xdut.dref xdut.mi
let low = vcc_level / 2 - 1.05
let high = vcc_level / 2 + 1.05
let step = 0.021

* cathodic, guesses seeded at mid-rail
alter vren dc=0
alter vcat dc=$&logic_high
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
alter vren dc=0
alter vcat dc=$&logic_high
dc vhold $&low $&high $&step
let gate_ok = vecmin(v(xdut.cat_g)) gt 0.9 * v(vcc)[0]
let i_cat = -i(vhold)
let velec = v(elec)
let cat_plot_ok = gate_ok

* anodic, guesses seeded at mid-rail
alterparam start_cathodic = 0
reset
alter vren dc=0
alter vano dc=$&logic_high
op
foreach net vcp vcn vdum dref mi
  let seed = v(xdut.$net)
  alterparam start_$net = $&seed
end
reset
alter vren dc=0
alter vano dc=$&logic_high
dc vhold $&low $&high $&step
let gate_ok = vecmin(v(xdut.ano_g)) gt 0.9 * v(vcc)[0] & vecmin(v(xdut.pu_g)) gt 0.9 * v(vcc)[0]
let i_ano = i(vhold)
let i_cat = dc1.i_cat
let velec = v(elec)

* A failed operating point can leave a shifter latch half-way; then nothing is written.
if gate_ok & dc1.cat_plot_ok
  setscale velec
  set wr_singlescale
  set wr_vecnames
  wrdata compliance.dat i_cat i_ano
else
  echo "gate drive did not resolve during the sweep"
end
.endc
.end
