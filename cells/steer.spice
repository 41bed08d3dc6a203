* steer: partial current-steering pair on node D
.subckt steer nd elec mi vdum vcp cat_g ano_g vdd vss

* dummy side: M_dum at fixed gate feeds node D from the LVT diode load
XMD dmy vdum nd vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion at 400 uA, 0.3 V more off when cathodic
XDL dmy dmy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=0.35 ad=87 as=87 pd=600.58 ps=600.58 $ LVT, 0.57 V drop at 400 uA ss_cold

* steering switches, gates 0/vcc: about 40 mV drop at 400 uA with 3 V of drive
XMC elec cat_g nd vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 mV drop at 400 uA
XMA ma ano_g nd vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 40 mV drop at 400 uA

* Cascode on the mirror input at vcp. It holds node D near vcp - Vgs (about mid-rail) in
* the anodic phase instead of a Vsg below vcc, so the array sees about the same drain
* voltage in both phases and node D swings less between them.
XMK mi vcp ma vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58 $ weak inversion at 400 uA, Vgs near Vth
.ends steer
