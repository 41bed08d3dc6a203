maastim settling after a code step from 0 to 255 made with start, whole channel with its sequencer

.include $ROOT/cells/stim_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = 1u
.param edge = 5n
.param pulse_code = 255
.param pulse_width = 10
.param pulse_gap = 5
.param pulse_polarity = 0
.param pulse_ratio = 0
.param t_start = 5.2u

* start is taken at the next rising clock edge, then three lead-in cycles, both phases with
* the gap between them and one tail cycle; the data run 2.5 us past the tail
.param t_accept = {tclk/2 + ceil((t_start - tclk/2)/tclk)*tclk}
.param t_tail_end = {t_accept + (3 + 2*pulse_width + pulse_gap + 1)*tclk}
.param t_stop = {t_tail_end + 2.5u}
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

* width, gap and sequencer
.include $ROOT/benches/sequencer_io.inc

* the code steps from 0 together with start, each through 1 kohm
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

* electrode: sense resistor, blocking capacitor, tissue
rsense elec es 10
cblock es eb 1u
rtissue eb ret 2.5k

* The sequencer's outputs are undefined at the operating point, so the return switch can
* be open there and the capacitor would start charged; start it empty, as after a long rest.
.ic v(es)={vcc/2} v(eb)={vcc/2}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret clk rst_n busy halt over_cat over_ano clk_int swap quarter rot0 rot1 stim_channel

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
