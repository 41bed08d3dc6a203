* anodic_mirror: cascoded 1:1 PMOS mirror sourcing the anodic current
.subckt anodic_mirror mi out vcp pu_g vcc

* main pair, 1400 um2 each: sigma about 0.5 % at 120 uA
XM1 x1 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ 1400 um2 for matching
XM2 x2 mi vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=700 l=2 ad=203 as=203 pd=1400.58 ps=1400.58 $ 1400 um2 for matching

* low-voltage cascodes at vcp; the input gate is tied to the cascode drain
XM3 mi vcp x1 vcc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ Vdsat about 0.2 V at 400 uA
XM4 out vcp x2 vcc sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 ad=116 as=116 pd=800.58 ps=800.58 $ Vdsat about 0.2 V at 400 uA

* pull-up holds the mirror gate at vcc while pu_g is low
XMU mi pu_g vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ restores the mirror gate, about 6 pF estimated

* estimated wire loads
CWI mi vcc 100f
CWO out vcc 100f
.ends anodic_mirror
