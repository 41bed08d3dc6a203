maastim charge balance, 100 us phases, 10 us gap, code 77 (120.8 uA) unless set

.include $ROOT/cells/stim_channel.spice

.param swap = 0
.param code = 77
.param edge = 5n
.param t_open = 3u
.param t_cat = 5u
.param t_gap = 105u
.param t_ano = 115u
.param t_end = 215u
.param t_close = 217u
.param t_stop = 226u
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

* code through 1 kohm
vc0 c0_s 0 {vdd*bit(code,0)}
rc0 c0_s code0 1k
vc1 c1_s 0 {vdd*bit(code,1)}
rc1 c1_s code1 1k
vc2 c2_s 0 {vdd*bit(code,2)}
rc2 c2_s code2 1k
vc3 c3_s 0 {vdd*bit(code,3)}
rc3 c3_s code3 1k
vc4 c4_s 0 {vdd*bit(code,4)}
rc4 c4_s code4 1k
vc5 c5_s 0 {vdd*bit(code,5)}
rc5 c5_s code5 1k
vc6 c6_s 0 {vdd*bit(code,6)}
rc6 c6_s code6 1k
vc7 c7_s 0 {vdd*bit(code,7)}
rc7 c7_s code7 1k

* phase enables from the bench, 5 ns edges through 1 kohm
vren ren_s 0 PWL(0 {vdd} {t_open} {vdd} {t_open+edge} 0 {t_close} 0 {t_close+edge} {vdd})
rren ren_s ret_en 1k
vcat cat_s 0 PWL(0 0 {t_cat} 0 {t_cat+edge} {vdd} {t_gap} {vdd} {t_gap+edge} 0)
rcat cat_s cat_en 1k
vano ano_s 0 PWL(0 0 {t_ano} 0 {t_ano+edge} {vdd} {t_end} {vdd} {t_end+edge} 0)
rano ano_s ano_en 1k

* electrode: sense resistor, blocking capacitor, tissue
rsense elec es 10
cblock es eb 1u
rtissue eb ret 2.5k

* mirror halves: swap 1 makes half B the input, through 1 kohm
vswap swap_s 0 {vdd*swap}
rswap swap_s swap 1k

* clock watch disarmed: no clock, out of reset, not busy
rclk 0 clk 1k
rrst vdd rst_n 1k
rbusy 0 busy 1k

xdut vdd vcc 0 iref code0 code1 code2 code3 code4 code5 code6 code7 cat_en ano_en ret_en elec ret clk rst_n busy halt over_cat over_ano clk_int swap 0 0 0 stim_channel

.control
save elec es cat_en ano_en
tran 200n $&stop_time
let isense = (v(elec) - v(es)) / 10
let cat = v(cat_en)
let ano = v(ano_en)
set wr_singlescale
set wr_vecnames
wrdata charge.dat isense cat ano
.endc
.end
