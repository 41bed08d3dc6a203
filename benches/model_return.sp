maastim model: return switch resistance, gate at vcc, electrode at mid-rail

* The model bench puts the corner's header and the cells after this title.

velec elec 0 {vcc/2 + 0.025}
vret ret 0 {vcc/2 - 0.025}
vgate ret_g 0 {vcc}

xreturn elec ret ret_g 0 return_switch

.control
save velec#branch elec ret
op
let v_return = v(elec) - v(ret)
let i_return = -i(velec)
print v_return i_return
.endc
.end
