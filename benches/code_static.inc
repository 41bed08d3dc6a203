* code pins of a whole-channel bench, static at pulse_code, each through 1 kohm
vc7 c7_s 0 {vdd*bit(pulse_code,7)}
rc7 c7_s code7 1k
vc6 c6_s 0 {vdd*bit(pulse_code,6)}
rc6 c6_s code6 1k
vc5 c5_s 0 {vdd*bit(pulse_code,5)}
rc5 c5_s code5 1k
vc4 c4_s 0 {vdd*bit(pulse_code,4)}
rc4 c4_s code4 1k
vc3 c3_s 0 {vdd*bit(pulse_code,3)}
rc3 c3_s code3 1k
vc2 c2_s 0 {vdd*bit(pulse_code,2)}
rc2 c2_s code2 1k
vc1 c1_s 0 {vdd*bit(pulse_code,1)}
rc1 c1_s code1 1k
vc0 c0_s 0 {vdd*bit(pulse_code,0)}
rc0 c0_s code0 1k

