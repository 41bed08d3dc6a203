* reference_leg: eight unit devices as a cascoded diode, the shared unit gate of a multi-channel top
.subckt reference_leg vbn vcn vdd vss

* the array's reference leg, device for device, so vbn sits where a channel's own vbn would
XU ru vbn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=8 m=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ eight array units, same width for the same narrow-width shift
XS ru vdd rs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an 8-unit group switch
XK vbn vcn rs vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as an 8-unit group cascode, units' drains near 0.55 V
XB vbn vbn ru vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries iref while vcn is still low at power-up
.ends reference_leg
