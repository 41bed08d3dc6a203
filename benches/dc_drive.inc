* starting guesses for the switch drive of the whole channel, with dc_start.inc

* switch drive of the phase
.nodeset v(xdut.cat_g)={start_cathodic * vcc}
.nodeset v(xdut.cat_o)={start_cathodic * vdd}
.nodeset v(xdut.park)={start_cathodic * vdd}
.nodeset v(xdut.ano_g)={(1 - start_cathodic) * vcc}
.nodeset v(xdut.ano_o)={(1 - start_cathodic) * vdd}
.nodeset v(xdut.pu_g)={(1 - start_cathodic) * vcc}
.nodeset v(xdut.pu_o)={(1 - start_cathodic) * vdd}
.nodeset v(xdut.ret_g)=0
.nodeset v(xdut.ret_o)=0
.nodeset v(xdut.dg_off)={vdd}
.nodeset v(xdut.dg)=0
.nodeset v(xdut.hold)=0
.nodeset v(over_cat)=0
.nodeset v(over_ano)=0

* Anodic comparator tail, about one Vgs of its enable cascode below vdd. It is not a pin of
* the analog top, so it is not seeded; a renamed net only draws a warning.
.nodeset v(xdut.xmonitor.at1)={(1 - start_cathodic) * (vdd - 1)}
