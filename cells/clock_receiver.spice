* clock receiver: Schmitt input and glitch filter, the one clock of the sequencer and the watch
.subckt clock_receiver clk vbn clk_int vdd vss

* Each timer runs down on a unit current while the input stays at its level and is
* precharged at once by the other level, so clk_int follows each edge about 0.2 us late and
* drops any pulse or notch shorter than that. At a steady input only leakage flows.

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

* set-reset latch of two NAND gates, the timers as its active-low inputs
* The timer inputs cross slowly, so their devices are long to keep the crowbar current small.
xp_set state timer_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_keep_set state state_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_set state timer_high set_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_keep_set set_n state_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, minimum
xp_reset state_b timer_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_keep_reset state_b state vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_reset state_b timer_low reset_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_keep_reset reset_n state vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series, minimum

* output
xp_out clk_int state_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sequencer and watch inputs
xn_out clk_int state_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sequencer and watch inputs

* estimated wire loads
CWH timer_high vss 10f
CWL timer_low vss 10f
CWO clk_int vss 20f
.ends clock_receiver
