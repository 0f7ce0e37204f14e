Bs_is s__is 0 V = 1*1e3*(i(Vs_st) + i(Vs_s0))
Be_is e__is 0 V = 1*1e3*(0)
Vs_shape s__shape 0 EXP(0 1 {1.25e-09} 2e-12 {1.25e-09+2e-11} 1e-14)
Vs_open s__open 0 PWL(0 0 {1.25e-09+2e-11} 0 {1.25e-09+2.001e-11} 1)
Vs_inj s__inj hit 0
Bs_prompt vdd s__inj I = 5.25f/1.801e-11*v(s__shape)
Vs_shape s__shape 0 EXP(0 1 {1.25e-09} 2e-12 {1.25e-09+2e-11} 1e-14)
Vs_open s__open 0 PWL(0 0 {1.25e-09+2e-11} 0 {1.25e-09+2.001e-11} 1)
Vs_inj s__inj hit 0
Bs_prompt vdd s__inj I = 25f/1.801e-11*v(s__shape)*max(0, min(1, (v(vdd)-v(s__inj))/0.005))
Bs_hold vdd s__inj I = v(s__open)*u(5 - v(s__rev))*min(max(0, 2e-4), max(0, 25f - 1e-15*v(s__dq))/2e-12)
Bs_window s__window 0 V = v(s__open)*min(1, max(0, 25f - 1e-15*v(s__dq))/(2e-12*abs(2e-4) + 1e-30))
Bs_reverse 0 s__rev I = 0.0001*v(s__open)*u(max(0, 25f - 1e-15*v(s__dq)) - 1e-3*25f)*u(1e-06 - (2e-4))
Cs_rev s__rev 0 1f
Rs_rev s__rev 0 1e12
Bs_count 0 s__dq I = i(Vs_inj)
Cs_dq s__dq 0 1f
Rs_dq s__dq 0 1e12
Vs_inj s__inj hit 0
Bs_messenger vdd s__inj I = 5f/1.8e-11*v(s__mshape)
Vs_mshape s__mshape 0 EXP(0 1 {1.25e-09} 2e-12 {1.25e-09} 2e-11)
Bs_count 0 s__dq I = i(Vs_inj)
Cs_dq s__dq 0 1f
Rs_dq s__dq 0 1e12
Vs_shape s__shape 0 EXP(0 1 {1.25e-09} 2e-12 {1.25e-09+2e-11} 1e-14)
Vs_open s__open 0 PWL(0 0 {1.25e-09+2e-11} 0 {1.25e-09+2.001e-11} 1)
Vs_inj s__inj hit 0
Bs_prompt vdd s__inj I = 5f/1.801e-11*v(s__shape)*max(0, min(1, (v(vdd)-v(s__inj))/0.005))
Bs_hold vdd s__inj I = 1.23457e-14/6.949e-11*v(s__bshape)
Vs_bshape s__bshape 0 EXP(0 1 {1.25e-09+2e-11} 1e-14 {1.25e-09+8.75e-11} 2e-12)
Bs_count 0 s__dq I = i(Vs_inj)
Cs_dq s__dq 0 1f
Rs_dq s__dq 0 1e12
