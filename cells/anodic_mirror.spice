* anodic_mirror: segmented cascoded PMOS mirror sourcing the anodic current
.subckt anodic_mirror mi out vcp park vbn vcc vss ia_g ib_g oa0_g oa1_g oa2_g oa3_g ob0_g ob1_g ob2_g ob3_g

* Eight equal segments, halves A and B. Four of them always form the input, so the
* input sits at a quarter of the current a segment in every mode.
XA0 sa0 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XA1 sa1 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XA2 sa2 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XA3 sa3 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XB0 sb0 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XB1 sb1 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XB2 sb2 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair
XB3 sb3 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=175 l=2 ad=50.75 as=50.75 pd=350.58 ps=350.58 $ 350 um2, an eighth of the old pair

* input switches, one gate a half
XIA0 sa0 ia_g j0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIA1 sa1 ia_g j1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIA2 sa2 ia_g j2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIA3 sa3 ia_g j3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIB0 sb0 ib_g j0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIB1 sb1 ib_g j1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIB2 sb2 ib_g j2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA
XIB3 sb3 ib_g j3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ about 200 ohm, 20 mV at a quarter of 400 uA

* output switches, one gate a segment
XOA0 sa0 oa0_g k0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOA1 sa1 oa1_g k1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOA2 sa2 oa2_g k2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOA3 sa3 oa3_g k3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOB0 sb0 ob0_g k0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOB1 sb1 ob1_g k1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOB2 sb2 ob2_g k2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch
XOB3 sb3 ob3_g k3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=25 l=0.5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ same drop as the input switch

* Cascodes, one for segment k of either half on each side. Only one switch of each pair
* conducts, so every conducting cascode carries a quarter of the current in every mode
* and the lone output segment of the quarter mode sees the same drain voltage as the
* input segments. We share them rather than give each switch its own, because the idle
* cascode drains on mi and out moved charge_left by about 0.3 pC. Their gate cg sits a
* fixed 0.65 V below the mirror gate (the follower below), not at the fixed vcp: at low
* codes the gate rises towards vcc and a fixed cascode gate let the input cascode fall
* into triode, 0.16 V of drain split between the halves at ff_hot and code 1.
XCI0 mi cg j0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCI1 mi cg j1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCI2 mi cg j2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCI3 mi cg j3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCO0 out cg k0 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCO1 out cg k1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCO2 out cg k2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode
XCO3 out cg k3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ wide for a low Vov, so the segment drain moves least with the electrode

* Cascode gate follower. A native device keeps the shift small although its source sits
* 4 V above the substrate: about 0.65 V (0.63 to 0.68 V at ff_hot), inside the 0.3 to
* 0.8 V over which both halves' segment drains agree within 16 mV at every code.
XF vcc mi cg vss sky130_fd_pr__nfet_05v0_nvt w=10 l=0.9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a kit bin, about 0.65 V of shift at 13 uA

* follower current from a copy of the vcp diode's unit current
XQ nq vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same size as the vcp diode, 1.6 uA
XN1 nq nq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long L, the sink stays saturated down to 0.5 V
* The sink runs at eight times the copy so that cg follows the mirror gate down at the
* start of a full-scale window. At 1.6 uA the cascode gates lagged and one anodic-first
* pulse left 2.8 pC at ff_hot.
XN2 cg nq vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 8:1 on XN1, about 13 uA

* Keep-alive sink. Between anodic windows it holds the input half on its own diode at about
* 3 uA instead of at vcc, so the mirror gate only moves between this level and its
* operating point. The charge of that step is not mirrored, and 3 uA sits where the
* shortfall at full scale and the surplus at low codes come out about equal.
XKA ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two units, about 3.1 uA
XKC mi park ka vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode and switch, gate 0/vdd
.ends anodic_mirror
