* the channel's DC current path for operating-point benches, with the switch drive held static

* At an operating point the switch drive is static, so its level shifters, nonoverlap
* block and segment select only set the gate levels below. Their latches cost Newton about
* 65 iterations an op, so this stage takes the gate levels from the bench instead. The
* comparator and timer inputs are gates on nets kept here and draw no DC current. Nets keep
* the names that they have in stim_channel, so dc_start.inc seeds them as in the whole channel.
.subckt output_stage vdd vcc vss iref code0 code1 code2 code3 code4 code5 code6 code7 elec ret
+ cat_drive ano_drive park_drive out_drive

* current DAC and its bias (iref enters on vbn)
xbias iref vcn vdum vcp vdd vcc vss bias
xarray d0 d1 d2 d3 d4 d5 d6 d7 dref iref vss dac_array
xcascode d0 d1 d2 d3 d4 d5 d6 d7 dref code0 code1 code2 code3 code4 code5 code6 code7 vcn iref nd vdd vss dac_cascode

* steering, anodic mirror, electrode return
xsteer nd elec mi dg vcp cat_g ano_g vdd vss steer
xdgate dg_off dg vdum vss dummy_gate
xmirror mi elec vcp park iref vcc vss ia_g ib_g oa0_g oa1_g oa2_g oa3_g ob0_g ob1_g ob2_g ob3_g anodic_mirror
xreturn elec ret ret_g vss return_switch

* switch gates in a phase: M_dum off, return open, half A the mirror input
rcat_g cat_drive cat_g 1k
rano_g ano_drive ano_g 1k
rpark park_drive park 1k
rdg_off vdd dg_off 1k
rret_g vss ret_g 1k
ria_g vss ia_g 1k
rib_g vcc ib_g 1k
roa0_g vcc oa0_g 1k
roa1_g vcc oa1_g 1k
roa2_g vcc oa2_g 1k
roa3_g vcc oa3_g 1k
rob0_g out_drive ob0_g 1k
rob1_g out_drive ob1_g 1k
rob2_g out_drive ob2_g 1k
rob3_g out_drive ob3_g 1k

* long nets to the electrode pad
CWE elec vss 500f
.ends output_stage
