* stim_pair: two stimulator channels on one bias, for multipolar steering
.subckt stim_pair vdd vcc vss iref
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 cat_en_a ano_en_a ret_en_a elec_a over_cat_a over_ano_a swap_a quarter_a rota0 rota1
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 cat_en_b ano_en_b ret_en_b elec_b over_cat_b over_ano_b swap_b quarter_b rotb0 rotb1
+ ret clk rst_n busy halt clk_int

* One bias and one reference leg for both channels. A code step moves about a picocoulomb
* of channel charge on a channel's unit and cascode gates, a 24 % kick on a shared vbn, so
* each channel has its own copies of vbn and vcn (gate_buffer), and the shared nets only
* bias static copies. The reference leg also holds the mirror input (vbp) and cascode gate
* (vcq) that every gate_buffer copies from, so only the output segments differ by channel.
xbias iref vcn vdum vcp vdd vcc vss bias
xreference iref vcn vbp vcq vdd vcc vss reference_leg
xbuffer_a iref vcn vbp vcq vbn_a vcn_a vdd vcc vss gate_buffer
xbuffer_b iref vcn vbp vcq vbn_b vcn_b vdd vcc vss gate_buffer
xguard vdd vcc vss hold supply_guard
xreceiver clk iref clk_int vdd vss clock_receiver
xwatch clk_int rst_n busy iref halt vdd vss clock_watch

* channel A
xarray_a da0 da1 da2 da3 da4 da5 da6 da7 drefa vbn_a vss dac_array
xcascode_a da0 da1 da2 da3 da4 da5 da6 da7 drefa codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 vcn_a vbn_a nd_a vdd vss dac_cascode
xsteer_a nd_a elec_a mi_a dg_a vcp cat_g_a ano_g_a vdd vss steer
xdgate_a dg_off_a dg_a vdum vss dummy_gate
xmirror_a mi_a elec_a vcp park_a iref vcc vss ia_g_a ib_g_a oa0_g_a oa1_g_a oa2_g_a oa3_g_a ob0_g_a ob1_g_a ob2_g_a ob3_g_a anodic_mirror
xreturn_a elec_a ret ret_g_a vss return_switch
xmonitor_a nd_a elec_a cat_en_a ano_en_a iref vcn vcp over_cat_a over_ano_a vdd vcc vss compliance_monitor
xnonoverlap_a cat_en_a ano_en_a ret_en_a cat_o_a ano_o_a pu_o_a park_a ret_o_a dg_off_a vdd vss nonoverlap
xshift_cat_a cat_o_a cat_g_a hold vdd vcc vss level_shifter
xshift_ano_a ano_o_a ano_g_a hold vdd vcc vss level_shifter
xshift_pu_a pu_o_a pu_g_a hold vdd vcc vss level_shifter
xshift_ret_a ret_o_a ret_g_a hold vdd vcc vss level_shifter
xselect_a swap_a quarter_a rota0 rota1 pu_g_a hold ia_g_a ib_g_a oa0_g_a oa1_g_a oa2_g_a oa3_g_a ob0_g_a ob1_g_a ob2_g_a ob3_g_a vdd vcc vss segment_select

* channel B
xarray_b db0 db1 db2 db3 db4 db5 db6 db7 drefb vbn_b vss dac_array
xcascode_b db0 db1 db2 db3 db4 db5 db6 db7 drefb codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 vcn_b vbn_b nd_b vdd vss dac_cascode
xsteer_b nd_b elec_b mi_b dg_b vcp cat_g_b ano_g_b vdd vss steer
xdgate_b dg_off_b dg_b vdum vss dummy_gate
xmirror_b mi_b elec_b vcp park_b iref vcc vss ia_g_b ib_g_b oa0_g_b oa1_g_b oa2_g_b oa3_g_b ob0_g_b ob1_g_b ob2_g_b ob3_g_b anodic_mirror
xreturn_b elec_b ret ret_g_b vss return_switch
xmonitor_b nd_b elec_b cat_en_b ano_en_b iref vcn vcp over_cat_b over_ano_b vdd vcc vss compliance_monitor
xnonoverlap_b cat_en_b ano_en_b ret_en_b cat_o_b ano_o_b pu_o_b park_b ret_o_b dg_off_b vdd vss nonoverlap
xshift_cat_b cat_o_b cat_g_b hold vdd vcc vss level_shifter
xshift_ano_b ano_o_b ano_g_b hold vdd vcc vss level_shifter
xshift_pu_b pu_o_b pu_g_b hold vdd vcc vss level_shifter
xshift_ret_b ret_o_b ret_g_b hold vdd vcc vss level_shifter
xselect_b swap_b quarter_b rotb0 rotb1 pu_g_b hold ia_g_b ib_g_b oa0_g_b oa1_g_b oa2_g_b oa3_g_b ob0_g_b ob1_g_b ob2_g_b ob3_g_b vdd vcc vss segment_select

* long nets to the electrode pads
CWEA elec_a vss 500f
CWEB elec_b vss 500f
.ends stim_pair
