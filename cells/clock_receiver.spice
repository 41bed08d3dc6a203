* clock receiver: Schmitt input and glitch filter, the one clock of the sequencer and the watch
.subckt clock_receiver clk vbn clk_int vdd vss

* clk_int is a tri-state inverter of the Schmitt output held by a weak keeper. It may pull
* clk_int up only while the low timer has run down, and down only while the high timer has,
* so it takes an input edge a gate delay late once the level before it has lasted about
* 0.2 us, and a shorter pulse or notch can only move one edge earlier. Each timer runs down
* while clk_int and the input both sit at its level and is precharged only once clk_int has
* left it, so an accepted edge keeps its enable until clk_int has switched. A third timer
* runs down only while clk_int and the input disagree, and after about 2 us it lets clk_int
* follow the input. That fixes the operating point and a clock stopped after a glitch.
* The timers are read by gates of the driver stack or by a lightly loaded inverter, with
* no edge stretchers, because whole-channel transients pay for every extra event of the
* receiver at every clock edge.

* Schmitt input, thresholds near 0.6 and 0.36 of vdd
xn_in1 schmitt_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: mid-rail current
xn_in2 schmitt_b clk schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: mid-rail current
xn_fb vdd schmitt_b schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the rising threshold
xp_in1 schmitt_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L, 3x n to centre the band
xp_in2 schmitt_b clk schmitt_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L, 3x n to centre the band
xp_fb vss schmitt_b schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the falling threshold

* input level for the timers
xp_level level schmitt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_level level schmitt_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* output driver
* The timer-gated devices sit on the rail side, so a timer crossing its threshold moves only
* the inner node while schmitt_b holds the stack off.
xp_up1 up1 timer_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, series stack
xp_up2 up1 timer_long vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, recovery only
xp_up3 clk_int schmitt_b up1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n, series stack
xn_down1 down1 high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xn_down2 down1 long_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, recovery only
xn_down3 clk_int schmitt_b down1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* keeper
xp_state_b state_b clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_state_b state_b clk_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_keep clk_int state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the driver overrides it
xn_keep clk_int state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, the driver overrides it

* high timer: precharged while clk_int is low, runs down while clk_int and the input are high
xp_pre_high timer_high clk_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_gate_high timer_high clk_int run_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xn_run_high run_high level tail_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xs_high tail_high vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
XC_HIGH timer_high vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.2 us at tt to the reading threshold on a unit
xp_high_ok high_ok timer_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ strong p against the long n
xn_high_ok high_ok timer_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: threshold near 1 V, as the p read of the low timer

* low timer: precharged while clk_int is high, runs down while clk_int and the input are low
xp_pre_low timer_low state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_gate_low timer_low state_b run_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xn_run_low run_low schmitt_b tail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xs_low tail_low vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
XC_LOW timer_low vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ about 0.2 us at tt to the reading threshold on a unit

* mismatch timer: runs down while the input and clk_int differ, precharged while they agree
xn_differ1 timer_long level differ1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
xn_differ2 differ1 state_b tail_long vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
xn_differ3 timer_long schmitt_b differ3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
xn_differ4 differ3 clk_int tail_long vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
xp_agree1 agree1 level vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 us to recharge in
xp_agree2 timer_long clk_int agree1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 us to recharge in
xp_agree3 agree3 schmitt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 us to recharge in
xp_agree4 timer_long state_b agree3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, 2 us to recharge in
XC_LONG timer_long vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 2 us with the tenth unit
xl1 tail_long vbn l1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl2 l1 vbn l2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl3 l2 vbn l3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl4 l3 vbn l4 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl5 l4 vbn l5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl6 l5 vbn l6 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl7 l6 vbn l7 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl8 l7 vbn l8 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl9 l8 vbn l9 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xl10 l9 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
* This reader crosses only after a mismatch, never with the clock running.
xp_long_ok long_ok timer_long vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar on the slow ramp
xn_long_ok long_ok timer_long vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar on the slow ramp

* estimated wire loads
CWH timer_high vss 10f
CWL timer_low vss 10f
CWLG timer_long vss 10f
CWO clk_int vss 20f
.ends clock_receiver
