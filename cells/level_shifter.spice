* vdd to vcc level shifter with supply hold
.subckt level_shifter in out hold vdd vcc vss

* input inverter
xpi in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.35 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ L 0.35 for leakage, wide for a fast in_b rise
xni in_b in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.35 for leakage

* hold inverter
xph hold_b hold vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed
xnh hold_b hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, not timed

* latch
* During hold, xnf cuts off the set side and xnr clears the latch. The latch then leaves
* hold in the off state even if vdd was too low to steer it.
xpl latch latch_b vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: loses to a 1.62 V pull-down at 5.5 V
xpr latch_b latch vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: loses to a 1.62 V pull-down at 5.5 V
xns latch_b in foot vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, gate sees only vdd
xnf foot hold_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as wide as xns
xnc latch in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, gate sees only vdd
xnr latch hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ gate at vcc, beats xpl easily

* The output follows the latch side that is pulled down directly. The switches therefore
* turn off faster than they turn on.
xpb out_b latch vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two NOR gates only
xnb out_b latch vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two NOR gates only

* output NOR with hold
xpo1 out_p hold vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into about 0.2 pF
xpo2 out out_b out_p vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pair into about 0.2 pF
xno1 out out_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ quick switch turn-off
xno2 out hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hold only, not timed
.ends
