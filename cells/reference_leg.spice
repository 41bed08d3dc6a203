* reference_leg: the shared unit gate of a multi-channel top and the shared PMOS gate of its channel copies
.subckt reference_leg vbn vcn vbp vcq vdd vcc vss

* reference units, one instance each so that each draws its own mismatch
XU0 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU1 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU2 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU3 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU4 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU5 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU6 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XU7 ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, same narrow-width shift as the units
XS ru vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an 8-unit group switch
XK vbn vcn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as an 8-unit group cascode, units' drains near 0.55 V
XB vbn vbn ru vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries iref while vcn is still low at power-up

* copy of iref for the channel mirrors
XR0 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR1 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR2 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR3 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR4 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR5 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR6 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XR7 rc vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ array unit, copies XU
XRS rc vdd rcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XS, so the copy's drains sit as XU's
XRK vbp vcn rcs vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as XK

* Input segment of the channel mirrors. Its mismatch is common to every channel, so it
* moves full scale but not the channels' ratio.
XPI pi vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=70 l=17.5 ad=20.3 as=20.3 pd=140.58 ps=140.58 $ one mirror segment, 1225 um2 against mismatch, W/L 4 for 0.4 V of overdrive
XCI vbp vcq pi vcc sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ segment cascode, same density as the outputs'

* Cascode gate of the channel mirrors. It is kept off vcp because the anodic mirrors kick vcp
* by about 0.12 V at each anodic start, and it sits lower so the segments keep 0.2 V or more
* of saturation margin.
XQ1 q1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ unit copy
XQK vcq vdd q1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode density, as in the bias block
XQP vcq vcq vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, 2.1 V below vcc at one unit (the segments' Vsd about 0.75 V)
XQC0 vcq vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 plates, 3.6 pF to vcc against kicks from the cascodes
XQC1 vcq vcc sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 2 plates, 3.6 pF to vcc against kicks from the cascodes
.ends reference_leg
