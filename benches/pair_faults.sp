maastim two channels on one bias under faults: the reference current lost and restored, then vdd dipped, both channels cathodic at codes 255 and 128

.include $ROOT/cells/stim_pair.spice

.param edge = 5n
.param code_b = 128
.param t_open = 2u
.param t_cat = 4u
.param t_lost = 14u
.param t_back = 34u
.param t_dip = 54u
.param t_dip_end = 58u
.param t_cat_end = 74u
.param t_ano = 79u
.param t_ano_end = 81u
.param t_close = 83u
.param t_stop = 85u
.csparam stop_time = {t_stop}
.func bit(value, k) {floor(value/pow(2,k)) - 2*floor(value/pow(2,k+1))}

* supplies and electrode return
vdd vdd 0 PWL(0 {vdd} {t_dip} {vdd} {t_dip+200n} 0.9 {t_dip_end} 0.9 {t_dip_end+200n} {vdd})
vcc vcc 0 {vcc}
vret ret 0 {vcc/2}

* bench reference current with its own impedance, lost for 20 us
iref 0 iref PWL(0 12.549u {t_lost} 12.549u {t_lost+100n} 0 {t_back} 0 {t_back+100n} 12.549u)
rref iref 0 100meg
cref iref 0 5p

* A at code 255, B at code_b, each bit through 1 kohm
vhigh high_s 0 {vdd}
rca0 high_s codea0 1k
rca1 high_s codea1 1k
rca2 high_s codea2 1k
rca3 high_s codea3 1k
rca4 high_s codea4 1k
rca5 high_s codea5 1k
rca6 high_s codea6 1k
rca7 high_s codea7 1k
vcb0 cb0_s 0 {vdd*bit(code_b,0)}
rcb0 cb0_s codeb0 1k
vcb1 cb1_s 0 {vdd*bit(code_b,1)}
rcb1 cb1_s codeb1 1k
vcb2 cb2_s 0 {vdd*bit(code_b,2)}
rcb2 cb2_s codeb2 1k
vcb3 cb3_s 0 {vdd*bit(code_b,3)}
rcb3 cb3_s codeb3 1k
vcb4 cb4_s 0 {vdd*bit(code_b,4)}
rcb4 cb4_s codeb4 1k
vcb5 cb5_s 0 {vdd*bit(code_b,5)}
rcb5 cb5_s codeb5 1k
vcb6 cb6_s 0 {vdd*bit(code_b,6)}
rcb6 cb6_s codeb6 1k
vcb7 cb7_s 0 {vdd*bit(code_b,7)}
rcb7 cb7_s codeb7 1k

* both channels in the same phases, 5 ns edges through 1 kohm
vren ren_s 0 PWL(0 {vdd} {t_open} {vdd} {t_open+edge} 0 {t_close} 0 {t_close+edge} {vdd})
rren_a ren_s ret_en_a 1k
rren_b ren_s ret_en_b 1k
vcat cat_s 0 PWL(0 0 {t_cat} 0 {t_cat+edge} {vdd} {t_cat_end} {vdd} {t_cat_end+edge} 0)
rcat_a cat_s cat_en_a 1k
rcat_b cat_s cat_en_b 1k
vano ano_s 0 PWL(0 0 {t_ano} 0 {t_ano+edge} {vdd} {t_ano_end} {vdd} {t_ano_end+edge} 0)
rano_a ano_s ano_en_a 1k
rano_b ano_s ano_en_b 1k

* equal mode on both mirrors
rmode_a 0 swap_a 1k
rmode_b 0 swap_b 1k

* two electrodes, each with its blocking capacitor and tissue, into one return point
vsense_a elec_a es_a 0
cblock_a es_a eb_a 1u
rtissue_a eb_a common 2.5k
vsense_b elec_b es_b 0
cblock_b es_b eb_b 1u
rtissue_b eb_b common 2.5k
vsense_r common rs 0
rcommon rs ret 500
.ic v(es_a)={vcc/2} v(eb_a)={vcc/2} v(es_b)={vcc/2} v(eb_b)={vcc/2}

* clock watch disarmed: no clock, out of reset, not busy
rclk 0 clk 1k
rrst vdd rst_n 1k
rbusy 0 busy 1k

xdut vdd vcc 0 iref
+ codea0 codea1 codea2 codea3 codea4 codea5 codea6 codea7 cat_en_a ano_en_a ret_en_a elec_a over_cat_a over_ano_a swap_a 0 0 0
+ codeb0 codeb1 codeb2 codeb3 codeb4 codeb5 codeb6 codeb7 cat_en_b ano_en_b ret_en_b elec_b over_cat_b over_ano_b swap_b 0 0 0
+ ret clk rst_n busy halt clk_int stim_pair

.control
save vsense_a#branch vsense_b#branch vsense_r#branch cat_en_a ano_en_a vdd iref
tran 10n $&stop_time 0 100n
let ia = vsense_a#branch
let ib = vsense_b#branch
let ireturn = vsense_r#branch
let cat = v(cat_en_a)
let ano = v(ano_en_a)
set wr_singlescale
set wr_vecnames
let supply = v(vdd)
let reference = v(iref)
wrdata pair_faults.dat ia ib cat supply reference
.endc
.end
