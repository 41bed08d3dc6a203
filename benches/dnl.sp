maastim DAC linearity from the group currents, both phases, electrode held at vcc/2

.include $ROOT/cells/stim_channel.spice

.csparam logic_high = {vdd}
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

* code bits and phase enables, each through 1 kohm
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
vcat cat_s 0 0
rcat cat_s cat_en 1k
vano ano_s 0 0
rano ano_s ano_en 1k
rren 0 ret_en 1k

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret stim_channel

.control
save vhold#branch xdut.cat_g xdut.ano_g xdut.pu_g vcc
setplot const
let code = vector(9)
let i_cat = vector(9)
let i_ano = vector(9)
let unresolved = 0

* cathodic: code 0, then each bit alone
alter vcat dc=$&logic_high
alter vano dc=0
op
let const.i_cat[0] = -i(vhold)
let const.code[0] = 0
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc0 dc=$&logic_high
op
let const.i_cat[1] = -i(vhold)
let const.code[1] = 1
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc0 dc=0
alter vc1 dc=$&logic_high
op
let const.i_cat[2] = -i(vhold)
let const.code[2] = 2
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc1 dc=0
alter vc2 dc=$&logic_high
op
let const.i_cat[3] = -i(vhold)
let const.code[3] = 4
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc2 dc=0
alter vc3 dc=$&logic_high
op
let const.i_cat[4] = -i(vhold)
let const.code[4] = 8
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc3 dc=0
alter vc4 dc=$&logic_high
op
let const.i_cat[5] = -i(vhold)
let const.code[5] = 16
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc4 dc=0
alter vc5 dc=$&logic_high
op
let const.i_cat[6] = -i(vhold)
let const.code[6] = 32
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc5 dc=0
alter vc6 dc=$&logic_high
op
let const.i_cat[7] = -i(vhold)
let const.code[7] = 64
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc6 dc=0
alter vc7 dc=$&logic_high
op
let const.i_cat[8] = -i(vhold)
let const.code[8] = 128
if v(xdut.cat_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc7 dc=0

* anodic: code 0, then each bit alone
alter vcat dc=0
alter vano dc=$&logic_high
op
let const.i_ano[0] = i(vhold)
let const.code[0] = 0
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc0 dc=$&logic_high
op
let const.i_ano[1] = i(vhold)
let const.code[1] = 1
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc0 dc=0
alter vc1 dc=$&logic_high
op
let const.i_ano[2] = i(vhold)
let const.code[2] = 2
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc1 dc=0
alter vc2 dc=$&logic_high
op
let const.i_ano[3] = i(vhold)
let const.code[3] = 4
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc2 dc=0
alter vc3 dc=$&logic_high
op
let const.i_ano[4] = i(vhold)
let const.code[4] = 8
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc3 dc=0
alter vc4 dc=$&logic_high
op
let const.i_ano[5] = i(vhold)
let const.code[5] = 16
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc4 dc=0
alter vc5 dc=$&logic_high
op
let const.i_ano[6] = i(vhold)
let const.code[6] = 32
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc5 dc=0
alter vc6 dc=$&logic_high
op
let const.i_ano[7] = i(vhold)
let const.code[7] = 64
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc6 dc=0
alter vc7 dc=$&logic_high
op
let const.i_ano[8] = i(vhold)
let const.code[8] = 128
if v(xdut.ano_g) lt 0.9 * v(vcc)
  let const.unresolved = const.unresolved + 1
end
destroy all
alter vc7 dc=0

* A failed operating point can leave a shifter latch half-way; then nothing is written.
setplot const
if unresolved = 0
  setscale code
  set wr_singlescale
  set wr_vecnames
  wrdata groups.dat i_cat i_ano
else
  echo "gate drive did not resolve at some codes"
end
.endc
.end
