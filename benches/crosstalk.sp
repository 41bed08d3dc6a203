maastim crosstalk of two channels on one bias: A in a steady full-scale cathodic phase while B pulses at full scale, B's code stepped 0 to 255 with its start

.include $ROOT/cells/stim_pair.spice

.param edge = 5n
.param t_open_a = 2u
.param t_cat_a = 4u
.param t_b = 30u
.param t_open_b = {t_b - 2u}
.param t_cat_b_end = {t_b + 10u}
.param t_ano_b = {t_b + 15u}
.param t_ano_b_end = {t_b + 25u}
.param t_close_b = {t_b + 27u}
.param t_code_b_end = {t_b + 30u}
.param t_stop = {t_b + 40u}
.csparam stop_time = {t_stop}

* A 0.1 % row on a 400 uA branch current needs a tighter relative tolerance than the default.
.option reltol=1e-4

* supplies and electrode return
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
vret ret 0 {vcc/2}

* bench reference current with its own impedance
iref 0 iref 12.549u
rref iref 0 100meg
cref iref 0 5p

* A: code 255, return open at t_open_a, cathodic from t_cat_a to the end
vhigh high_s 0 {vdd}
rca0 high_s codea0 1k
rca1 high_s codea1 1k
rca2 high_s codea2 1k
rca3 high_s codea3 1k
rca4 high_s codea4 1k
rca5 high_s codea5 1k
rca6 high_s codea6 1k
rca7 high_s codea7 1k
vrena rena_s 0 PWL(0 {vdd} {t_open_a} {vdd} {t_open_a+edge} 0)
rrena rena_s ret_en_a 1k
vcata cata_s 0 PWL(0 0 {t_cat_a} 0 {t_cat_a+edge} {vdd})
rcata cata_s cat_en_a 1k
rano_a 0 ano_en_a 1k

* B: code 0 to 255 with the cathodic start and back to 0 after the pulse
vcodeb codeb_s 0 PWL(0 0 {t_b} 0 {t_b+edge} {vdd} {t_code_b_end} {vdd} {t_code_b_end+edge} 0)
rcb0 codeb_s codeb0 1k
rcb1 codeb_s codeb1 1k
rcb2 codeb_s codeb2 1k
rcb3 codeb_s codeb3 1k
rcb4 codeb_s codeb4 1k
rcb5 codeb_s codeb5 1k
rcb6 codeb_s codeb6 1k
rcb7 codeb_s codeb7 1k
vrenb renb_s 0 PWL(0 {vdd} {t_open_b} {vdd} {t_open_b+edge} 0 {t_close_b} 0 {t_close_b+edge} {vdd})
rrenb renb_s ret_en_b 1k
vcatb catb_s 0 PWL(0 0 {t_b} 0 {t_b+edge} {vdd} {t_cat_b_end} {vdd} {t_cat_b_end+edge} 0)
rcatb catb_s cat_en_b 1k
vanob anob_s 0 PWL(0 0 {t_ano_b} 0 {t_ano_b+edge} {vdd} {t_ano_b_end} {vdd} {t_ano_b_end+edge} 0)
ranob anob_s ano_en_b 1k

* equal mode on both mirrors
rmode_a 0 swap_a 1k
rmode_b 0 swap_b 1k

* electrodes: sense source, blocking capacitor, tissue, each returning to ret
vsense_a elec_a es_a 0
cblock_a es_a eb_a 1u
rtissue_a eb_a ret 2.5k
vsense_b elec_b es_b 0
cblock_b es_b eb_b 1u
rtissue_b eb_b ret 2.5k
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
save vsense_a#branch vsense_b#branch cat_en_b ano_en_b ret_en_b codeb7
tran 10n $&stop_time 0 50n
let ia = vsense_a#branch
let ib = vsense_b#branch
let b_cat = v(cat_en_b)
let b_ano = v(ano_en_b)
let b_ret = v(ret_en_b)
let b_code = v(codeb7)
set wr_singlescale
set wr_vecnames
wrdata crosstalk.dat ia ib b_cat b_ano b_ret b_code
.endc
.end
