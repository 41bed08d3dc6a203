* dummy_gate: M_dum's gate at vdum in standby, pulled to vss while a steering switch conducts
.subckt dummy_gate dg_off dg vdum vss

* Inverter supplied from vdum. The PMOS has its own well at vdum, and its gate sees only
* 0 / vdd, which leaves it off with vdum at most about 0.4 V above vdd.
XPU dg dg_off vdum vdum sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ returns M_dum's gate in a few ns
XPD dg dg_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls M_dum off in about 10 ns at vdd 1.62 V

* estimated wire load
CWG dg vss 50f
.ends dummy_gate
