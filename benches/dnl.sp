maastim DAC linearity from the carry codes, both phases, electrode held at vcc/2

.include $ROOT/cells/stim_channel.spice
.include $ROOT/benches/output_stage.inc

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
* switch gates of the phase, as the level shifters and segment select drive them
vcat cat_drive 0 0
vano ano_drive 0 0
vpark park_drive 0 0
vout out_drive 0 {vcc}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 elec ret cat_drive ano_drive park_drive out_drive output_stage

.include $ROOT/benches/dc_start.inc

.control
save vhold#branch vcc xdut.vcp xdut.vcn xdut.vdum xdut.dref xdut.mi

* Code 0, full scale, and both sides of every carry: with superposing groups each
* step's DNL depends only on the carry it crosses, and the groups give INL.
setplot const
compose code values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255
let points = length(code)
let i_cat = vector(points)
let i_ano = vector(points)

let phase = 0
while phase lt 2
  * Guesses for the phase, seeded at full scale. The seed point itself starts from the
  * phase's switch drive, else the anodic seed can land where the codes do not converge.
  if phase = 0
    alter vcat dc=$&vcc_level
    alter vpark dc=$&logic_high
  else
    alterparam start_cathodic = 0
    reset
    destroy all
    alter vano dc=$&vcc_level
    alter vout dc=0
  end
  foreach bit vc0 vc1 vc2 vc3 vc4 vc5 vc6 vc7
    alter $bit dc=$&logic_high
  end
  op
  foreach net vcp vcn vdum dref mi
    let seed = v(xdut.$net)
    alterparam start_$net = $&seed
  end
  reset
  destroy all
  if phase = 0
    alter vcat dc=$&vcc_level
    alter vpark dc=$&logic_high
  else
    alter vano dc=$&vcc_level
    alter vout dc=0
  end

  let index = 0
  while index lt points
    let rest = const.code[index]
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc0 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc1 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc2 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc3 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc4 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc5 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc6 dc=$&level
    let rest = floor(rest / 2)
    let level = logic_high * (rest - 2 * floor(rest / 2))
    alter vc7 dc=$&level
    let rest = floor(rest / 2)
    op
    if phase = 0
      let const.i_cat[index] = -i(vhold)
    else
      let const.i_ano[index] = i(vhold)
    end
    destroy all
    let index = index + 1
  end
  let phase = phase + 1
end

setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata carries.dat i_cat i_ano
.endc
.end
