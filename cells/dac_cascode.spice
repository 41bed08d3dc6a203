* dac_cascode: code switches and group cascodes of the current DAC
.subckt dac_cascode d0 d1 d2 d3 d4 d5 d6 d7 dref code0 code1 code2 code3 code4 code5 code6 code7 vcn vbn nd vdd vss

* code switches, W scaled with the group weight: about 4 mV drop, equal in every group
XS0 d0 code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 4 mV at 1 unit
XS1 d1 code1 s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled with weight
XS2 d2 code2 s2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ scaled with weight
XS3 d3 code3 s3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ scaled with weight
XS4 d4 code4 s4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ scaled with weight
XS5 d5 code5 s5 vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ scaled with weight
XS6 d6 code6 s6 vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ scaled with weight
XS7 d7 code7 s7 vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ scaled with weight

* group cascodes, 2 um per unit so every group runs at one current density
* and every group drain sits at the same voltage. L 1 rather than 0.5 doubles
* the cascode gain, so the current moves less with node D between the phases.
XK0 nd vcn s0 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um per unit at L 1, Vdsat 0.1 V
XK1 nd vcn s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 um per unit
XK2 nd vcn s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 um per unit
XK3 nd vcn s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 um per unit
XK4 nd vcn s4 vss sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ 2 um per unit
XK5 nd vcn s5 vss sky130_fd_pr__nfet_g5v0d10v5 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ 2 um per unit
XK6 nd vcn s6 vss sky130_fd_pr__nfet_g5v0d10v5 w=128 l=1 ad=37.12 as=37.12 pd=256.58 ps=256.58 $ 2 um per unit
XK7 nd vcn s7 vss sky130_fd_pr__nfet_g5v0d10v5 w=256 l=1 ad=74.24 as=74.24 pd=512.58 ps=512.58 $ 2 um per unit

* reference leg: replica switch and cascode for the 8 reference units,
* with vbn as the cascode drain (iref enters here)
XSR dref vdd sr vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as an 8-unit group switch
XKR vbn vcn sr vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as an 8-unit group cascode

* Bypass diode from vbn to dref. It carries iref whenever the reference leg is
* open (vdd or vcn absent), so vbn stays near 1 V instead of charging to the
* iref source's compliance. In operation vbn - dref is about 0.25 V and it is off;
* any current it takes still goes through the reference units.
XBP vbn vbn dref vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries 12.5 uA near 1 V, off at 0.25 V
.ends dac_cascode
