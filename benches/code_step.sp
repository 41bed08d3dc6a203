maastim settling after a code step from 0 to 255 made with start, whole channel with its sequencer

.include $ROOT/cells/stim_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = 1u
.param edge = 5n
.param pulse_code = 255
.param pulse_width = 10
.param pulse_gap = 5
.param t_start = 20.2u
.param t_stop = 50u
.csparam stop_time = {t_stop}
.func bit(value, k) {floor(value/pow(2,k)) - 2*floor(value/pow(2,k+1))}

* supplies and electrode return
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vret ret 0 {vcc/2}

* bench reference current with its own impedance
iref 0 iref 12.549u
rref iref 0 100meg
cref iref 0 5p

* clock, reset and start, 5 ns edges through 1 kohm
vclk clk_s 0 PULSE(0 {vdd} {tclk/2} {edge} {edge} {tclk/2-edge} {tclk})
rclk clk_s clk 1k
vrst rst_s 0 PWL(0 0 1.2u 0 {1.2u+edge} {vdd})
rrst rst_s rst_n 1k
vstart start_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd} {t_start+tclk} {vdd} {t_start+tclk+edge} 0)
rstart start_s start 1k

* width and gap static; the code steps from 0 together with start; all through 1 kohm
vw7 w7_s 0 {vdd*bit(pulse_width,7)}
rw7 w7_s width7 1k
vw6 w6_s 0 {vdd*bit(pulse_width,6)}
rw6 w6_s width6 1k
vw5 w5_s 0 {vdd*bit(pulse_width,5)}
rw5 w5_s width5 1k
vw4 w4_s 0 {vdd*bit(pulse_width,4)}
rw4 w4_s width4 1k
vw3 w3_s 0 {vdd*bit(pulse_width,3)}
rw3 w3_s width3 1k
vw2 w2_s 0 {vdd*bit(pulse_width,2)}
rw2 w2_s width2 1k
vw1 w1_s 0 {vdd*bit(pulse_width,1)}
rw1 w1_s width1 1k
vw0 w0_s 0 {vdd*bit(pulse_width,0)}
rw0 w0_s width0 1k
vg7 g7_s 0 {vdd*bit(pulse_gap,7)}
rg7 g7_s gap7 1k
vg6 g6_s 0 {vdd*bit(pulse_gap,6)}
rg6 g6_s gap6 1k
vg5 g5_s 0 {vdd*bit(pulse_gap,5)}
rg5 g5_s gap5 1k
vg4 g4_s 0 {vdd*bit(pulse_gap,4)}
rg4 g4_s gap4 1k
vg3 g3_s 0 {vdd*bit(pulse_gap,3)}
rg3 g3_s gap3 1k
vg2 g2_s 0 {vdd*bit(pulse_gap,2)}
rg2 g2_s gap2 1k
vg1 g1_s 0 {vdd*bit(pulse_gap,1)}
rg1 g1_s gap1 1k
vg0 g0_s 0 {vdd*bit(pulse_gap,0)}
rg0 g0_s gap0 1k
vc7 c7_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,7)})
rc7 c7_s code7 1k
vc6 c6_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,6)})
rc6 c6_s code6 1k
vc5 c5_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,5)})
rc5 c5_s code5 1k
vc4 c4_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,4)})
rc4 c4_s code4 1k
vc3 c3_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,3)})
rc3 c3_s code3 1k
vc2 c2_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,2)})
rc2 c2_s code2 1k
vc1 c1_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,1)})
rc1 c1_s code1 1k
vc0 c0_s 0 PWL(0 0 {t_start} 0 {t_start+edge} {vdd*bit(pulse_code,0)})
rc0 c0_s code0 1k

* Both bridge thresholds sit at vdd/2. A band between them would hand x to Icarus
* on every edge, and a 0-x-1 clock counts as two rising edges.
ain [clk rst_n start width7 width6 width5 width4 width3 width2 width1 width0 gap7 gap6 gap5 gap4 gap3 gap2 gap1 gap0]
+ [clk_d rst_n_d start_d width7_d width6_d width5_d width4_d width3_d width2_d width1_d width0_d gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* sequencer RTL in Icarus, delay as a flip-flop's clock to output
aseq [clk_d rst_n_d start_d width7_d width6_d width5_d width4_d width3_d width2_d width1_d width0_d gap7_d gap6_d gap5_d gap4_d gap3_d gap2_d gap1_d gap0_d]
+ [cat_d ano_d ret_d busy_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_sequencer.vvp"] delay=350p

aout [cat_d ano_d ret_d busy_d] [cat_ff ano_ff ret_ff busy_ff] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* output buffers of the sequencer
xbcat cat_ff 0 0 vdd vdd cat_en sky130_fd_sc_hd__buf_2
xbano ano_ff 0 0 vdd vdd ano_en sky130_fd_sc_hd__buf_2
xbret ret_ff 0 0 vdd vdd ret_en sky130_fd_sc_hd__buf_2
xbbusy busy_ff 0 0 vdd vdd busy sky130_fd_sc_hd__buf_2
cbusy busy 0 20f

* electrode: sense resistor, blocking capacitor, tissue
rsense elec es 10
cblock es eb 1u
rtissue eb ret 2.5k

* The sequencer's outputs are undefined at the operating point, so the return switch can
* be open there and the capacitor would start charged; start it empty, as after a long rest.
.ic v(es)={vcc/2} v(eb)={vcc/2}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret stim_channel

.control
save elec es cat_en ano_en
tran 10n $&stop_time
let isense = (v(elec) - v(es)) / 10
let cat = v(cat_en)
let ano = v(ano_en)
set wr_singlescale
set wr_vecnames
wrdata settling.dat isense cat ano
.endc
.end
