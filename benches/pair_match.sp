maastim channel match on one bias: both channels at code 255, cathodic then anodic, electrodes held at vcc/2

* The two channels' analog paths on the shared bias and nothing else. The switch and
* segment gates are static through 1 kohm, at the levels that the shifters give in each
* phase, and the return switches, monitors and logic are left out (gates or off devices).

.csparam logic_high = {vdd}
.csparam vcc_level = {vcc}

* The ratio must resolve to well under 0.1 %.
.option reltol=1e-5

* supplies, electrodes held at mid-rail
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vhold_a elec_a 0 {vcc/2}
vhold_b elec_b 0 {vcc/2}

* bench reference current with its own impedance
iref 0 iref 12.549u
rref iref 0 100meg
cref iref 0 5p

* shared bias and reference, one unit-gate copy a channel
xbias iref vcn vdum vcp vdd vcc 0 bias
xreference iref vcn vbp vcq vdd vcc 0 reference_leg
xbuffer_a iref vcn vbp vcq vbn_a vcn_a vdd vcc 0 gate_buffer
xbuffer_b iref vcn vbp vcq vbn_b vcn_b vdd vcc 0 gate_buffer

* code 255 on both channels
vcode code_s 0 {vdd}
rcode code_s code 1k

* phase drives: steering gates at 0 / vcc, M_dum gate pulled low, keep-alive in the cathodic phase
vcat cat_s 0 {vcc}
rcat_a cat_s cat_g_a 1k
rcat_b cat_s cat_g_b 1k
vano ano_s 0 0
rano_a ano_s ano_g_a 1k
rano_b ano_s ano_g_b 1k
vdgoff dgoff_s 0 {vdd}
rdgoff_a dgoff_s dg_off_a 1k
rdgoff_b dgoff_s dg_off_b 1k
vpark park_s 0 {vdd}
rpark_a park_s park_a 1k
rpark_b park_s park_b 1k

* mirror segments in the equal mode: half A the input, half B the output in the anodic window
vlow low_s 0 0
rlow low_s seg_on 1k
vhigh high_s 0 {vcc}
rhigh high_s seg_off 1k
vout out_s 0 {vcc}
rout_a out_s out_g_a 1k
rout_b out_s out_g_b 1k

* channel A
xarray_a da0 da1 da2 da3 da4 da5 da6 da7 drefa vbn_a 0 dac_array
xcascode_a da0 da1 da2 da3 da4 da5 da6 da7 drefa code code code code code code code code vcn_a vbn_a nd_a vdd 0 dac_cascode
xsteer_a nd_a elec_a mi_a dg_a vcp cat_g_a ano_g_a vdd 0 steer
xdgate_a dg_off_a dg_a vdum 0 dummy_gate
xmirror_a mi_a elec_a vcp park_a iref vcc 0 seg_on seg_off seg_off seg_off seg_off seg_off out_g_a out_g_a out_g_a out_g_a anodic_mirror

* channel B
xarray_b db0 db1 db2 db3 db4 db5 db6 db7 drefb vbn_b 0 dac_array
xcascode_b db0 db1 db2 db3 db4 db5 db6 db7 drefb code code code code code code code code vcn_b vbn_b nd_b vdd 0 dac_cascode
xsteer_b nd_b elec_b mi_b dg_b vcp cat_g_b ano_g_b vdd 0 steer
xdgate_b dg_off_b dg_b vdum 0 dummy_gate
xmirror_b mi_b elec_b vcp park_b iref vcc 0 seg_on seg_off seg_off seg_off seg_off seg_off out_g_b out_g_b out_g_b out_g_b anodic_mirror

* starting guesses
.nodeset v(vcp)={vcc - 1.9} v(vcn)=1.66 v(vdum)=1.9
.nodeset v(vcn_a)=1.66 v(vcn_b)=1.66 v(mi_a)={vcc - 1.2} v(mi_b)={vcc - 1.2}

.control
save vhold_a#branch vhold_b#branch
setplot const
let phase = vector(2)
let ia = vector(2)
let ib = vector(2)

* cathodic
op
let const.phase[0] = 1
let const.ia[0] = i(vhold_a)
let const.ib[0] = i(vhold_b)
destroy all

* anodic
alter vcat dc=0
alter vano dc=$&vcc_level
alter vpark dc=0
alter vout dc=0
op
let const.phase[1] = 0
let const.ia[1] = i(vhold_a)
let const.ib[1] = i(vhold_b)
destroy all

setplot const
setscale phase
set wr_singlescale
set wr_vecnames
wrdata pair_match.dat ia ib
.endc
.end
