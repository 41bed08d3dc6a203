* missing-clock watch: halt after about 4.5 us without a clk edge during a pulse
.subckt clock_watch clk rst_n busy vbn halt vdd vss

* Two timing nodes share one sink. ramp_high runs down while clk is high and ramp_low
* while it is low, and each is precharged to vdd in the other half, so every edge restarts
* the timing. Once halt is latched the watch disarms itself, so both nodes return to vdd
* and the detector leaves its slow crossing at once.

* clock inverse
xp_clk_b clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_clk_b clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* armed: busy, out of reset, not halted
xp_arm_b1 arm_b busy vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_arm_b2 arm_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_arm_b3 arm_b halt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_arm_b1 arm_b busy arm_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3-high stack, not timed
xn_arm_b2 arm_b1 rst_n arm_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3-high stack, not timed
xn_arm_b3 arm_b2 halt_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 3-high stack, not timed

* timing enables, one for each clock level
xp_run_high1 run_high1 arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_run_high2 run_high clk_b run_high1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_run_high1 run_high arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_run_high2 run_high clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xp_run_low1 run_low1 arm_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_run_low2 run_low clk run_low1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_run_low1 run_low arm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum
xn_run_low2 run_low clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel, minimum

* timing nodes, precharged or steered into the sink
xp_pre_high ramp_high run_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in about 25 ns
xn_steer_high ramp_high run_high sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries 0.14 uA
XC_HIGH ramp_high vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 4.6 us at tt with the sink
xp_pre_low ramp_low run_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ recharges in about 25 ns
xn_steer_low ramp_low run_low sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, carries 0.14 uA
XC_LOW ramp_low vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 4.6 us at tt with the sink

* sink: ten unit devices in series, a tenth of the unit current
xs1 sink vbn s1 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs2 s1 vbn s2 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs3 s2 vbn s3 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs4 s3 vbn s4 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs5 s4 vbn s5 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs6 s5 vbn s6 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs7 s6 vbn s7 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs8 s7 vbn s8 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs9 s8 vbn s9 vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit
xs10 s9 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, tracks the DAC unit

* either node run down
* The inputs cross slowly, so long devices keep the crowbar current under a microamp.
xp_late1 late ramp_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xp_late2 late ramp_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_late1 late ramp_high late1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar
xn_late2 late1 ramp_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: crowbar

* halt latch; rst_n low clears it and keeps it clear whatever late does
xp_clear halt_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel, as an inverter
xp_set halt_p late vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xp_keep halt_b held halt_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2-high series stack
xn_clear halt_b rst_n halt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: the set takes about 0.1 us
xn_set halt_n late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: the set takes about 0.1 us
xn_keep halt_n held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: the set takes about 0.1 us
xp_held held halt_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x n for mobility
xn_held held halt_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
* halt_b carries about 100 fF and is pulled down through long devices, so the latch needs
* about 0.1 us to set. Without that, whole-channel transients flipped it in one step of a
* few ns as clk_int switched, with late still low.
XC_HALT_B halt_b vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ with the long pull-down, a set of about 0.1 us

* output
xp_halt halt halt_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pin and a reset input
xn_halt halt halt_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pin and a reset input

* estimated wire loads
CWH ramp_high vss 10f
CWL ramp_low vss 10f
CWS sink vss 5f
CWO halt vss 20f
.ends clock_watch
