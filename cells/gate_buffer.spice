* gate_buffer: a channel's own unit gate and cascode gate, copied from the shared bias
.subckt gate_buffer vbn vcn vbp vcq vbn_ch vcn_ch vdd vcc vss

* A code step moves about a picocoulomb of channel charge onto the unit gates and the group
* cascode gates. Each channel takes it on nodes of its own, so no other channel sees it.

* Two mirror segments source twice iref into vbn_ch, where the array's 8 reference units and
* the leg below take half each. The pair's ratio then rests on 16 units a channel rather than
* 8 (0.21 % of current), and the two 1225 um2 segments add about 0.1 %.
XPO0 po0 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=70 l=17.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ as the input segment, W/L 4 keeps 0.7 V of Vsd
XPO1 po1 vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=70 l=17.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ as the input segment, W/L 4 keeps 0.7 V of Vsd
XCO0 vbn_ch vcq po0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the input cascode, equal drain voltages
XCO1 vbn_ch vcq po1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the input cascode, equal drain voltages

* second reference leg beside the array's own, device for device
XD0 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD1 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD2 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD3 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD4 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD5 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD6 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XD7 dd vbn_ch vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as dref
XDS dd vdd ds vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an 8-unit group switch
XDK vbn_ch vcn_ch ds vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as an 8-unit group cascode

* one unit for the vcn stack, cascoded at vcq as the segments are
XR1 r1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ one unit
XK1 p1 vcn r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density
XP1 pa1 p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as the bias's vcn mirror
XC1 p1 vcq pa1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input cascode
XP1M pb1 p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XP1
XC1M vcn_ch vcq pb1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output cascode into the vcn stack

* vcn stack as in the bias block
XNC1 vcn_ch vcn_ch ncn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group cascode density
XNC2 ncn ncn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ 32x unit density, about 0.55 V

* decoupling as a single channel has it (MIM, 1.8 pF a 30x30 um plate)
XCB0 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB1 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB2 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB3 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB4 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB5 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB6 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB7 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB8 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCB9 vbn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn as in the bias block
XCN0 vcn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn as in the bias block
XCN1 vcn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn as in the bias block
XCN2 vcn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn as in the bias block
XCN3 vcn_ch vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn as in the bias block
.ends gate_buffer
