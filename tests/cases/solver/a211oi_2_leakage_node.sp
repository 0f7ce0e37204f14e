* a211oi_2 with A1=A2=C1=1 and B1=0: the pfet stack node a_37_297 is held by leakage alone
* (ngspice op: y = 3.1e-9 V, x1.a_37_297# = 1.79915 V)
vdd vdd 0 1.8
va1 a1 0 1.8
va2 a2 0 1.8
vb1 b1 0 0
vc1 c1 0 1.8
x1 a1 a2 b1 c1 0 0 vdd vdd y sky130_fd_sc_hd__a211oi_2
