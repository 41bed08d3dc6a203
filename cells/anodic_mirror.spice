* anodic_mirror: cascoded 1:1 PMOS mirror sourcing the anodic current
.subckt anodic_mirror mi out vcp pu_g park vbn vcc vss

* main pair, 1400 um2 each: sigma about 0.5 % at 120 uA
XM1 x1 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ 1400 um2 for matching
XM2 x2 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ 1400 um2 for matching

* Output cut under the cascode, with an always-on copy in the input branch so that
* both main devices see the same drop.
XSO x2 sw_g s4 vcc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ about 50 ohm, 20 mV at 400 uA
XSI x1 vss s3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ copy of XSO, always on

* low-voltage cascodes at vcp; the input gate is tied to the cascode drain
XM3 mi vcp s3 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ L 1 for output resistance, Vdsat about 0.15 V
XM4 out vcp s4 vcc sky130_fd_pr__pfet_g5v0d10v5 w=800 l=1 ad=232 as=232 pd=1600.58 ps=1600.58 $ L 1 for output resistance, Vdsat about 0.15 V

* output cut drive, off while pu_g is low (also while the supply guard holds)
XIP sw_g pu_g vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 ns into the XSO gate
XIN sw_g pu_g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 5 ns into the XSO gate

* Keep-alive sink. Between anodic windows it holds the mirror on its own diode at about
* 3 uA instead of at vcc, so the mirror gate only moves between this level and its
* operating point. The charge of that step is not mirrored, and 3 uA sits where the
* shortfall at full scale and the surplus at low codes come out about equal.
XKA ka vbn vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=8 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two units, about 3.1 uA
XKC mi park ka vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cascode and switch, gate 0/vdd

* estimated wire loads
CWI mi vcc 100f
CWO out vcc 100f
.ends anodic_mirror
