* holds the level shifters until vdd is valid
.subckt supply_guard vdd vcc vss hold

* pull-up, weakened by vdd
xpu1 stack1 vdd vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest L, five for 0.3 uA at tt
xpu2 stack2 vdd stack1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest L, five for 0.3 uA at tt
xpu3 stack3 vdd stack2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest L, five for 0.3 uA at tt
xpu4 stack4 vdd stack3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest L, five for 0.3 uA at tt
xpu5 sense vdd stack4 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest L, five for 0.3 uA at tt

* vdd sense with hysteresis
* Once vdd is valid, xnh doubles the pull-down. Hold then returns only when vdd falls
* about 0.15 V below the release point.
xns sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: trips near 1.2 V
xnh sense vdd hysteresis vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as xns
xnk hysteresis valid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* output buffer
xp1 valid sense vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little crowbar on the slow sense edge
xn1 valid sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L: little crowbar on the slow sense edge
xp2 hold valid vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four hold pins
xn2 hold valid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ four hold pins
.ends
