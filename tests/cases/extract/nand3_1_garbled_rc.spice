* sky130_fd_sc_hd__nand3_1 RC netlist with a resistor that lost a node

.subckt sky130_fd_sc_hd__nand3_1 A B C VGND VNB VPB VPWR Y
X0 VPWR B.t1 Y.t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
X3 Y.t1 A.t0 a_193_47.t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
R3 Y Y.t1 169.452
R5 Y.n0 26.5955
C1 Y VPWR 0.3171f
.ends
