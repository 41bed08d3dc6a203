maastim whole channel with its phase sequencer, one pulse, code 255, 100 us phases, 10 us gap

.include $ROOT/cells/stim_channel.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tclk = 1u
.param edge = 5n
.param pulse_code = 255
.param pulse_width = 100
.param pulse_gap = 10
.param pulse_polarity = 0
.param pulse_ratio = 0
.param t_start = 5.2u
.param r_tissue = 2.5k

* start is taken at the next rising clock edge, then three lead-in cycles, both phases with
* the gap between them and one tail cycle; the data run 2.5 us past the tail
.param t_accept = {tclk/2 + ceil((t_start - tclk/2)/tclk)*tclk}
.param t_tail_end = {t_accept + (3 + 2*pulse_width + pulse_gap + 1)*tclk}
.param t_stop = {t_tail_end + 2.5u}
.csparam logic_high = {vdd}
.csparam code_value = {pulse_code}
.csparam width_us = {pulse_width}
.csparam gap_us = {pulse_gap}
.csparam clip_time = {t_stop - 1u}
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

* width, gap and sequencer; code pins static
.include $ROOT/benches/sequencer_io.inc
.include $ROOT/benches/code_static.inc

* electrode: sense resistor, blocking capacitor, tissue
rsense elec es 10
cblock es eb 1u
rtissue eb ret {r_tissue}

* The sequencer's outputs are undefined at the operating point, so the return switch can
* be open there and the capacitor would start charged; start it empty, as after a long rest.
.ic v(es)={vcc/2} v(eb)={vcc/2}

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret clk rst_n busy halt over_cat over_ano clk_int swap quarter rot0 rot1 stim_channel

.control
save elec es cat_en ano_en vdd#branch vcc#branch halt clip
tran 200n $&stop_time
let isense = (v(elec) - v(es)) / 10
let cat = v(cat_en)
let ano = v(ano_en)
* vdd feeds the channel and the sequencer output buffers; bench inputs have their own sources
let idd = -i(vdd)
let icc = -i(vcc)
set wr_singlescale
set wr_vecnames
wrdata channel.dat isense cat ano idd icc
echo "code $&code_value" > pulse.txt
echo "width_us $&width_us" >> pulse.txt
echo "gap_us $&gap_us" >> pulse.txt

* clock watch and compliance flags, as 0 or 1 against half of vdd
let half = $&logic_high / 2
let halt_peak = -1
let clip_end = -1
meas tran halt_peak max v(halt) from=2u to=$&stop_time > /dev/null
meas tran clip_end find v(clip) at=$&clip_time > /dev/null
if halt_peak gt -0.5 & clip_end gt -0.5
  let halt_high = halt_peak gt half
  let clip_set = clip_end gt half
  print halt_high
  print clip_set
else
  echo "halt or clip not measured"
end
.endc
.end
