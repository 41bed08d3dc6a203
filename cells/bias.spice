* bias: cascode and dummy-gate bias from the unit current
.subckt bias vbn vcn vdum vcp vdd vcc vss

* unit-current copies, each cascoded with its gate at vdd so the copy drain sits near the array drains
XC1 c1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit copy
XKC1 p1 vdd c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density
XC2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit copy
XKC2 p2 vdd c2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density
XC3 c3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit copy
XKC3 vcp vdd c3 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density

* PMOS diodes and 1:1 mirrors at vcc, long L for matching at 1.6 uA
XP1 p1 p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
XP1M vcn p1 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XP1
XP2 p2 p2 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long L for matching
XP2M vdum p2 vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 with XP2

* vcn stack: HV diode at the group cascodes' current density on an LV diode
* at 32 times the unit density, which sets the array drains near 0.55 V
XNC1 vcn vcn ncn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ group cascode density
XNC2 ncn ncn vss vss sky130_fd_pr__nfet_01v8 w=9.6 l=2 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ 32x unit density, about 0.55 V

* vdum stack: HV diode at M_dum's full-scale density on a unit-sized diode,
* which puts node D about vbn above ground in standby at full scale
XND1 vdum vdum ndm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ M_dum density at 400 uA
XND2 ndm ndm vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit size, about vbn

* vcp: weak PMOS diode, its Vsg is the mirror cascode's Vsg at 400 uA plus about 0.55 V
XPC vcp vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, leaves the main pair about 0.55 V

* decoupling (MIM, 1.8 pF per 30x30 um plate)
XCB1 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB2 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB4 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB5 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB6 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB7 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB8 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB9 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCB10 vbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 10 plates, 18 pF on vbn against code kicks
XCN1 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn against node-D kicks
XCN2 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn against node-D kicks
XCN3 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn against node-D kicks
XCN4 vcn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vcn against node-D kicks
XCD1 vdum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vdum against node-D kicks
XCD2 vdum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vdum against node-D kicks
XCD3 vdum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vdum against node-D kicks
XCD4 vdum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 4 plates, 7 pF on vdum against node-D kicks
XCP1 vcp vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 plates, 3.6 pF from vcp to vcc
XCP2 vcp vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 plates, 3.6 pF from vcp to vcc
.ends bias
