* return_switch: about 10 kohm from the electrode to its return in standby
.subckt return_switch elec ret ret_g vss

* L 1.2 gives about 10 kohm at tt (9.9 to 12.5 kohm over corners) with the gate at vcc and elec at vcc/2
XMR elec ret_g ret vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1.2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 10 kohm on
.ends return_switch
