* pulse models of sky130_fd_sc_hd__nand3_1 a_109_47, state A=1 B=1 C=0, n diffusion, tt 1.8 V 25 C
* made with the FET parts of the tt section of the kit's models, at 1.8 V and 25 C; beside the drop-in cells include .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
* written by efset prove; Q_sat not reached up to the largest charge from the own solver on the extracted netlist with 2 kit loads
* prompt 20 ps wide, 2 ps rise (the project's choice); hold closes over 2 ps, and for good once the sensed sum has pointed away, or stayed below 1 uA while charge is owed, for 50 ps in all
* sensed sum: every terminal on the struck net but those of the collecting junction (X5, off) and the load pins
* model ports: struck piece, body rail, sensed restoring current (1 V per mA); qcoll in fC, tstrike in s
* efset_nand3_1_a_109_47_A1B1C0_cell and its kin replace one sky130_fd_sc_hd__nand3_1 (same ports, same order)
.subckt efset_nand3_1_a_109_47_A1B1C0 piece body isense qcoll=25 tstrike=1e-10
Vm_shape m__shape 0 EXP(0 1 {tstrike} 2e-12 {tstrike+2e-11} 1e-14)
Vm_open m__open 0 PWL(0 0 {tstrike+2e-11} 0 {tstrike+2.001e-11} 1)
Vm_inj piece m__inj 0
Bm_prompt m__inj body I = {qcoll*1e-15}/1.801e-11*v(m__shape)*max(0, min(1, (v(m__inj)-v(body))/0.005))
Bm_hold m__inj body I = v(m__open)*u(5 - v(m__rev))*min(max(0, v(isense)*1e-3), max(0, {qcoll*1e-15} - 1e-15*v(m__dq))/2e-12)
Bm_window m__window 0 V = v(m__open)*min(1, max(0, {qcoll*1e-15} - 1e-15*v(m__dq))/(2e-12*abs(v(isense)*1e-3) + 1e-30))
Bm_reverse 0 m__rev I = 0.0001*v(m__open)*u(max(0, {qcoll*1e-15} - 1e-15*v(m__dq)) - 1e-3*{qcoll*1e-15})*u(1e-06 - (v(isense)*1e-3))
Cm_rev m__rev 0 1f
Rm_rev m__rev 0 1e12
Bm_count 0 m__dq I = i(Vm_inj)
Cm_dq m__dq 0 1f
Rm_dq m__dq 0 1e12
.ends

.subckt efset_nand3_1_a_109_47_A1B1C0_messenger piece body isense qcoll=25 tstrike=1e-10
Vm_inj piece m__inj 0
Bm_messenger m__inj body I = {qcoll*1e-15}/1.8e-11*v(m__mshape)
Vm_mshape m__mshape 0 EXP(0 1 {tstrike} 2e-12 {tstrike} 2e-11)
Bm_count 0 m__dq I = i(Vm_inj)
Cm_dq m__dq 0 1f
Rm_dq m__dq 0 1e12
.ends

.subckt efset_nand3_1_a_109_47_A1B1C0_cell A B C VGND VNB VPB VPWR Y qcoll=25 tstrike=1e-10
* the hold senses every Vsense_ source; the Vmeter_ sources on the collecting junction (X5) stay out of it
Vmeter_m0 a_109_47_t0 sense__m0 0
Vsense_s0 a_109_47_t1 sense__s0 0
Vsense_out Y__in Y 0
X0 VPWR B_t1 Y_t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
X1 Y_t2 A_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
X2 a_193_47_t0 B_t0 sense__s0 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y_t1 A_t0 a_193_47_t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
X4 Y_t3 C_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X5 sense__m0 C_t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
R1 Y_n1 Y_t2 274.793
R2 Y_n1 Y_n0 205.28
R3 Y__in Y_t1 169.452
R4 Y__in Y_n1 67.4857
R5 Y_n0 Y_t0 26.5955
R6 Y_n0 Y_t3 26.5955
R12 A_n0 A_t1 232.214
R13 A_n0 A_t0 159.915
R14 A A_n0 154.272
R15 B_n0 B_t1 241.536
R16 B_n0 B_t0 169.237
R17 B B_n0 154.744
R18 C_n0 C_t1 230.363
R19 C_n0 C_t0 158.064
R20 C C_n0 154.097
R27 a_193_47_t0 a_193_47_t1 60.9236
R28 a_109_47_t0 a_109_47_t1 49.8467
C0 A B 8.228e-17
C1 A VGND 1.002e-17
C2 A VNB 2.30431e-17
C3 A VPB 3.683e-17
C4 A VPWR 1.859e-17
C5 A Y__in 9.093e-17
C6 A_n0 VNB 4.49808e-17
C7 A_t0 VNB 1.59232e-17
C8 A_t1 VNB 2.5473e-17
C9 B C 5.096e-17
C10 B VGND 1.159e-17
C11 B VNB 2.45129e-17
C12 B VPB 2.678e-17
C13 B VPWR 1.942e-17
C14 B Y__in 1.4901e-16
C15 B a_193_47_t0 1.735e-18
C16 B a_193_47_t1 1.735e-18
C17 B_n0 VNB 1.81419e-17
C18 B_t0 VNB 8.39544e-18
C19 B_t1 VNB 1.33698e-17
C20 C VGND 4.269e-17
C21 C VNB 3.01336e-17
C22 C VPB 3.732e-17
C23 C VPWR 4.502e-17
C24 C Y__in 7.238e-17
C25 C_n0 VNB 5.04722e-17
C26 C_t0 VNB 1.66195e-17
C27 C_t1 VNB 2.66147e-17
C28 VGND VNB 2.6314e-16
C29 VGND VPB 5.19e-18
C30 VGND VPWR 4.161e-17
C31 VGND Y__in 1.8068e-16
C32 VGND a_109_47_t0 5.05e-19
C33 VGND a_109_47_t1 5.05e-19
C34 VGND a_193_47_t0 7.6e-19
C35 VGND a_193_47_t1 7.6e-19
C36 VPB VNB 4.2757e-16
C37 VPB VPWR 5.586e-17
C38 VPB Y__in 1.658e-17
C39 VPWR VNB 2.4152e-16
C40 VPWR Y__in 3.171e-16
C41 Y__in VNB 2.12079e-17
C42 Y__in a_109_47_t0 5.415e-18
C43 Y__in a_109_47_t1 5.415e-18
C44 Y__in a_193_47_t0 5.86e-18
C45 Y__in a_193_47_t1 5.86e-18
C46 Y_n0 VNB 5.85508e-18
C47 Y_n1 VNB 2.92093e-17
C48 Y_t0 VNB 2.63393e-18
C49 Y_t1 VNB 7.99666e-18
C50 Y_t2 VNB 1.21032e-17
C51 Y_t3 VNB 2.63393e-18
Bsense isense__ 0 V = -1*1e3*(i(Vsense_s0))
xpulse a_109_47_t0 VNB isense__ efset_nand3_1_a_109_47_A1B1C0 qcoll={qcoll} tstrike={tstrike}
.ends

.subckt efset_nand3_1_a_109_47_A1B1C0_messenger_cell A B C VGND VNB VPB VPWR Y qcoll=25 tstrike=1e-10
* the hold senses every Vsense_ source; the Vmeter_ sources on the collecting junction (X5) stay out of it
Vmeter_m0 a_109_47_t0 sense__m0 0
Vsense_s0 a_109_47_t1 sense__s0 0
Vsense_out Y__in Y 0
X0 VPWR B_t1 Y_t0 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.165 pd=1.33 as=0.135 ps=1.27 w=1 l=0.15
X1 Y_t2 A_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.165 ps=1.33 w=1 l=0.15
X2 a_193_47_t0 B_t0 sense__s0 VNB sky130_fd_pr__nfet_01v8 ad=0.10725 pd=0.98 as=0.08775 ps=0.92 w=0.65 l=0.15
X3 Y_t1 A_t0 a_193_47_t1 VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.10725 ps=0.98 w=0.65 l=0.15
X4 Y_t3 C_t1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X5 sense__m0 C_t0 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
R1 Y_n1 Y_t2 274.793
R2 Y_n1 Y_n0 205.28
R3 Y__in Y_t1 169.452
R4 Y__in Y_n1 67.4857
R5 Y_n0 Y_t0 26.5955
R6 Y_n0 Y_t3 26.5955
R12 A_n0 A_t1 232.214
R13 A_n0 A_t0 159.915
R14 A A_n0 154.272
R15 B_n0 B_t1 241.536
R16 B_n0 B_t0 169.237
R17 B B_n0 154.744
R18 C_n0 C_t1 230.363
R19 C_n0 C_t0 158.064
R20 C C_n0 154.097
R27 a_193_47_t0 a_193_47_t1 60.9236
R28 a_109_47_t0 a_109_47_t1 49.8467
C0 A B 8.228e-17
C1 A VGND 1.002e-17
C2 A VNB 2.30431e-17
C3 A VPB 3.683e-17
C4 A VPWR 1.859e-17
C5 A Y__in 9.093e-17
C6 A_n0 VNB 4.49808e-17
C7 A_t0 VNB 1.59232e-17
C8 A_t1 VNB 2.5473e-17
C9 B C 5.096e-17
C10 B VGND 1.159e-17
C11 B VNB 2.45129e-17
C12 B VPB 2.678e-17
C13 B VPWR 1.942e-17
C14 B Y__in 1.4901e-16
C15 B a_193_47_t0 1.735e-18
C16 B a_193_47_t1 1.735e-18
C17 B_n0 VNB 1.81419e-17
C18 B_t0 VNB 8.39544e-18
C19 B_t1 VNB 1.33698e-17
C20 C VGND 4.269e-17
C21 C VNB 3.01336e-17
C22 C VPB 3.732e-17
C23 C VPWR 4.502e-17
C24 C Y__in 7.238e-17
C25 C_n0 VNB 5.04722e-17
C26 C_t0 VNB 1.66195e-17
C27 C_t1 VNB 2.66147e-17
C28 VGND VNB 2.6314e-16
C29 VGND VPB 5.19e-18
C30 VGND VPWR 4.161e-17
C31 VGND Y__in 1.8068e-16
C32 VGND a_109_47_t0 5.05e-19
C33 VGND a_109_47_t1 5.05e-19
C34 VGND a_193_47_t0 7.6e-19
C35 VGND a_193_47_t1 7.6e-19
C36 VPB VNB 4.2757e-16
C37 VPB VPWR 5.586e-17
C38 VPB Y__in 1.658e-17
C39 VPWR VNB 2.4152e-16
C40 VPWR Y__in 3.171e-16
C41 Y__in VNB 2.12079e-17
C42 Y__in a_109_47_t0 5.415e-18
C43 Y__in a_109_47_t1 5.415e-18
C44 Y__in a_193_47_t0 5.86e-18
C45 Y__in a_193_47_t1 5.86e-18
C46 Y_n0 VNB 5.85508e-18
C47 Y_n1 VNB 2.92093e-17
C48 Y_t0 VNB 2.63393e-18
C49 Y_t1 VNB 7.99666e-18
C50 Y_t2 VNB 1.21032e-17
C51 Y_t3 VNB 2.63393e-18
Bsense isense__ 0 V = -1*1e3*(i(Vsense_s0))
xpulse a_109_47_t0 VNB isense__ efset_nand3_1_a_109_47_A1B1C0_messenger qcoll={qcoll} tstrike={tstrike}
.ends

