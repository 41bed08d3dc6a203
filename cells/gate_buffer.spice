* gate_buffer: a channel's own unit gate and cascode gate, copied from the shared bias
.subckt gate_buffer vbn vcn vcp vbn_ch vcn_ch vdd vcc vss

* A code step moves about a picocoulomb of channel charge onto the unit gates and the group
* cascode gates. Each channel takes it on nodes of its own, so no other channel sees it.

* copies of the shared unit current, units' drains held as the array's are
XR8 r8 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 m=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eight units, the reference leg's current
XK8 p8 vcn r8 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8-unit cascode density, drains near 0.55 V
XR1 r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one unit for the vcn stack
XK1 p1 vcn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density

* cascoded PMOS mirrors at vcc, cascodes at vcp so each pair sees equal drain voltages
XP8 pa8 p8 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bias's mirror device, eight of them for 12.5 uA
XC8 p8 vcp pa8 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input cascode
XP8M pb8 p8 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XP8
XC8M vbn_ch vcp pb8 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode into the channel's reference leg
XP1 pa1 p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the bias's vcn mirror
XC1 p1 vcp pa1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input cascode
XP1M pb1 p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XP1
XC1M vcn_ch vcp pb1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode into the vcn stack

* vcn stack as in the bias block
XNC1 vcn_ch vcn_ch ncn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group cascode density
XNC2 ncn ncn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 32x unit density, about 0.55 V

* decoupling as a single channel has it
XCB vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=10 $ 18 pF, as the bias block puts on vbn
XCN vcn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4 $ 7 pF, as the bias block puts on vcn
.ends gate_buffer
