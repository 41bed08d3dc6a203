* starting guesses for the bias nets of the channel's DC operating points, one phase at a time

* signoff runs ngspice in HSPICE mode, where a DC sweep solves every point from scratch, as
* an op does. From scratch Newton cannot find the weakly biased nets (vcp and vdum at 1.6 uA,
* the anodic mirror input, the anodic comparator's tail) and falls back to gmin stepping at
* every point. A bench solves one point of the phase, copies the bias nets below into these
* parameters with alterparam and resets, so the guesses follow the corner and the sample.
* Newton still has to converge from a guess, so a stale one costs time rather than accuracy.

* phase: 1 cathodic, 0 anodic
.param start_cathodic = 1

* bias nets, overwritten from the seed point
.param start_vcp = {vcc - 1.9}
.param start_vcn = 1.66
.param start_vdum = 1.9
.param start_dref = 0.57
.param start_mi = {vcc - 1.2}

.nodeset v(xdut.vcp)={start_vcp}
.nodeset v(xdut.vcn)={start_vcn}
.nodeset v(xdut.vdum)={start_vdum}
.nodeset v(xdut.dref)={start_dref}
.nodeset v(xdut.mi)={start_mi}
