* clock receiver: Schmitt input and glitch filter, the one clock of the sequencer and the watch
.subckt clock_receiver clk vbn clk_int vdd vss

* Each short timer runs down on a unit current while the input stays at its level and is
* precharged at once by the other level, so it has run down only once the level has lasted
* about 0.2 us. clk_int takes each input edge a few gate delays late, but only when the
* level before that edge had lasted that long. A pulse or notch shorter than that makes no
* edge of clk_int and can only move one of its edges earlier. Every clk_int edge of a running
* clock comes from an input edge, never from a timer, so its period is the input's. Two long
* timers on a tenth of the unit current bring clk_int to a level that has lasted about 2 us,
* longer than any half period, which sets the latch at power-up and on a stopped clock.
* At a steady input only leakage flows.

* Schmitt input, thresholds near 0.6 and 0.36 of vdd
xn_in1 schmitt_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: mid-rail current
xn_in2 schmitt_b clk schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: mid-rail current
xn_fb vdd schmitt_b schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the rising threshold
xp_in1 schmitt_p clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L, 3x n to centre the band
xp_in2 schmitt_b clk schmitt_p vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.5 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ long L, 3x n to centre the band
xp_fb vss schmitt_b schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, sets the falling threshold

* restored levels for the timers
xp_level level schmitt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_level level schmitt_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xp_level_b level_b level vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_level_b level_b level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* high timer: runs down while the input is high
xp_pre_high timer_high level vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_run_high timer_high level tail_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xs_high tail_high vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
XC_HIGH timer_high vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.2 us at tt with the unit current

* low timer: runs down while the input is low
xp_pre_low timer_low level_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_run_low timer_low level_b tail_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries the unit current
xs_low tail_low vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
XC_LOW timer_low vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.2 us at tt with the unit current

* long timers, sharing one sink of ten unit devices in series
xp_pre_long_high long_high level vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_run_long_high long_high level tail_long vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
XC_LONG_HIGH long_high vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 2 us with the tenth unit
xp_pre_long_low long_low level_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in a few ns
xn_run_long_low long_low level_b tail_long vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries a tenth unit
XC_LONG_LOW long_low vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ about 2 us with the tenth unit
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

* timers run down, read by long devices against crowbar on the slow ramp
xp_high_ok high_ok timer_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_high_ok high_ok timer_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_low_ok low_ok timer_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_low_ok low_ok timer_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_long_high_ok long_high_ok long_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_long_high_ok long_high_ok long_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_long_low_ok long_low_ok long_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_long_low_ok long_low_ok long_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar

* The short readers' outputs carry about 50 fF, so each edge request lasts several ns after
* the old level's timer is precharged, also with slow input edges at ff_hot.
XC_HIGH_OK high_ok vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ stretches the edge request
XC_LOW_OK low_ok vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ stretches the edge request

* A rising input edge after a long low, or a high that has lasted as long as the long timer,
* sets the latch; a falling edge after a long high, or a long low, resets it. Each edge
* request lasts until the timer of the old level is precharged and its reader follows.
* set_b = not (level and (low_ok or long_high_ok))
xp_set_b1 set_b level vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_set_b2 set_p low_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xp_set_b3 set_b long_high_ok set_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_set_b1 set_b level set_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_set_b2 set_m low_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_set_b3 set_m long_high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
* reset_b = not (level_b and (high_ok or long_low_ok))
xp_reset_b1 reset_b level_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_reset_b2 reset_p high_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xp_reset_b3 reset_b long_low_ok reset_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_reset_b1 reset_b level_b reset_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_reset_b2 reset_m high_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_reset_b3 reset_m long_low_ok vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack

* set-reset latch of two NAND gates
xp_state1 state set_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_state2 state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_state1 state set_b state_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_state2 state_m state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xp_state_b1 state_b reset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_state_b2 state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_state_b1 state_b reset_b state_b_m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack
xn_state_b2 state_b_m state vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for the series stack

* output
xp_out clk_int state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sequencer and watch inputs
xn_out clk_int state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sequencer and watch inputs

* estimated wire loads
CWH timer_high vss 10f
CWL timer_low vss 10f
CWLH long_high vss 10f
CWLL long_low vss 10f
CWO clk_int vss 20f
.ends clock_receiver
