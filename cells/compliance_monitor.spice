* compliance_monitor: per-phase comparators that flag the electrode out of compliance
.subckt compliance_monitor nd elec cat_en ano_en vbn vcn vcp over_cat over_ano vdd vcc vss

* The cathodic current droops first through M_dum, whose gate is fixed at vdum, once node D
* falls to about vdum - 0.85 V; the group cascodes are still saturated there. So the cathodic
* reference copies M_dum from vbn and vcp, and vcn is left unused. Every branch is cut while
* its phase is off.

* cathodic enable, inverted and at vcc level
XCI1 cat_n cat_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCI2 cat_n cat_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XCL1 cat_l cat_h vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, loses to a 1.62 V pull-down at 5.5 V
XCL2 cat_h cat_l vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, loses to a 1.62 V pull-down at 5.5 V
XCL3 cat_l cat_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate sees only vdd
XCL4 cat_h cat_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate sees only vdd

* vdum copy: unit-density LV diode under an HV diode near the density of the vdum stack
XCR1 cr1 vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the vcp diode
XCR2 cg cat_l cr1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
XCR3 cg cg cx vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 3/4 of the vdum diode's density
XCR4 cx cx vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ unit density, sits at vbn

* M_dum copy at about 0.5 % of its full-scale density, so the trip sits about 55 mV
* above the 1 % droop point (tt)
XCF vdd cg rc vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L as M_dum, W sets the trip point
XCK rc cat_en rk vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
XCS rk vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ quarter unit

* cathodic comparator, PMOS pair in its own well
XCT1 ct1 vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the vcp diode
XCT2 ct cat_l ct1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
XC1 cd nd ct ct sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 um2: offset against the load it puts on node D
XC2 co rc ct ct sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XC1
XC3 cd cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, weak inversion like the pair
XC4 co cd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, weak inversion like the pair

* second stage, pulled up from vdd
XCB1 cb vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ quarter unit
XCB2 cp cat_en cb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
XCB3 cp cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vdd bias diode
XCB4 co2 cp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XC5 co2 co vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pull-down, HV gate on co
XC6 co2 cat_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the flag low while off

* flag buffer
XCO1 cb1 co2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 against crowbar on a slow input
XCO2 cb1 co2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 against crowbar on a slow input
XCO3 over_cat cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XCO4 over_cat cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* anodic enable, inverted and at vcc level
* A starved comparator reads as out of compliance, so the branches fed from vcc are enabled
* at vcc level and keep their current when vdd sags. The latch must still flip on a 1.2 V
* enable, so its pull-ups are weaker than the cathodic latch's.
XAI1 ano_n ano_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAI2 ano_n ano_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XAL1 ano_l ano_h vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, loses to a 1.2 V pull-down at 5.5 V
XAL2 ano_h ano_l vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long L, loses to a 1.2 V pull-down at 5.5 V
XAL3 ano_l ano_en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, beats XAL1 with a 1.2 V gate; sees only vdd
XAL4 ano_h ano_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, beats XAL1 with a 1.2 V gate; sees only vdd

* reference: a follower on vcp at low density sits below the output cascode's source
XAR1 ar vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the vcp diode
XAR2 ak vcp ar vcc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 1/30 of the output cascode's density
XAR3 ak ano_h vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable at vcc level, only HV devices on ak

* anodic comparator, NMOS pair
* XAT1 is a 1.8 V device, so its drain is held by a cascode at vcn, as the array's are,
* and the vcc-level enable sits above that cascode.
XAT1 at1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ quarter unit tail
XAT2 at2 vcn at1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode at vcn, holds at1 near 0.8 V at any vdd
XAT3 at ano_h at2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable at vcc level, as wide as the cascode
XA1 ad elec at vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset
XA2 ao ar at vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 16 um2 for offset
XA3 ad ad vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, weak inversion like the pair
XA4 ao ad vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, weak inversion like the pair

* second stage, a current carried down into the vdd domain
XA5S as1 vcp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ a fifth of the vcp diode
XA5 as2 ao as1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off while elec is past the reference
XA6 an ano_h as2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ enable at vcc level; XA7 holds an under 0.8 V
XA7 an an vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ receiving diode
XA8 ao2 an vss vss sky130_fd_pr__nfet_01v8 w=7.2 l=8 ad=2.088 as=2.088 pd=14.98 ps=14.98 $ six times XA7: at fs and 0 C the long-L copies give XA5S under half of the pull-up
XAB1 ab vbn vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=16 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ quarter unit
XAB2 ap ano_en ab vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ enable
XAB3 ap ap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vdd bias diode
XAB4 ao2 ap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 with the diode
XA9 ao2 ano_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the flag low while off

* flag buffer
XAO1 ab1 ao2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 against crowbar on a slow input
XAO2 ab1 ao2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 1 against crowbar on a slow input
XAO3 over_ano ab1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XAO4 over_ano ab1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* estimated wire loads
CWN nd vss 10f
CWE elec vss 10f
CWR rc vss 5f
CWA ar vss 5f
CWH ano_h vss 5f
.ends compliance_monitor
