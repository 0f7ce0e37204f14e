* channel table of pfet_01v8_hvt_w1_l0.15
.param MC_MM_SWITCH=0
.include nokit/models_tt.spice
.temp 25
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
x1 d g s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0 as=0 pd=0 ps=0
.control
save vd#branch vs#branch @m.x1.msky130_fd_pr__pfet_01v8_hvt[qg] @m.x1.msky130_fd_pr__pfet_01v8_hvt[qd] @m.x1.msky130_fd_pr__pfet_01v8_hvt[qs] @m.x1.msky130_fd_pr__pfet_01v8_hvt[qb]
alter vs dc = 1.2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s0_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s0_1.raw
destroy all
alter vs dc = 1.18
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s1_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s1_1.raw
destroy all
alter vs dc = 1.16
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s2_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s2_1.raw
destroy all
alter vs dc = 1.14
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s3_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s3_1.raw
destroy all
alter vs dc = 1.12
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s4_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s4_1.raw
destroy all
alter vs dc = 1.1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s5_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s5_1.raw
destroy all
alter vs dc = 1.08
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s6_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s6_1.raw
destroy all
alter vs dc = 1.06
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s7_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s7_1.raw
destroy all
alter vs dc = 1.04
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s8_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s8_1.raw
destroy all
alter vs dc = 1.02
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s9_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s9_1.raw
destroy all
alter vs dc = 1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s10_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s10_1.raw
destroy all
alter vs dc = 0.98
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s11_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s11_1.raw
destroy all
alter vs dc = 0.96
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s12_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s12_1.raw
destroy all
alter vs dc = 0.94
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s13_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s13_1.raw
destroy all
alter vs dc = 0.92
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s14_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s14_1.raw
destroy all
alter vs dc = 0.9
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s15_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s15_1.raw
destroy all
alter vs dc = 0.88
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s16_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s16_1.raw
destroy all
alter vs dc = 0.86
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s17_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s17_1.raw
destroy all
alter vs dc = 0.84
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s18_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s18_1.raw
destroy all
alter vs dc = 0.82
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s19_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s19_1.raw
destroy all
alter vs dc = 0.8
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s20_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s20_1.raw
destroy all
alter vs dc = 0.78
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s21_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s21_1.raw
destroy all
alter vs dc = 0.76
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s22_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s22_1.raw
destroy all
alter vs dc = 0.74
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s23_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s23_1.raw
destroy all
alter vs dc = 0.72
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s24_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s24_1.raw
destroy all
alter vs dc = 0.7
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s25_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s25_1.raw
destroy all
alter vs dc = 0.68
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s26_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s26_1.raw
destroy all
alter vs dc = 0.66
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s27_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s27_1.raw
destroy all
alter vs dc = 0.64
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s28_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s28_1.raw
destroy all
alter vs dc = 0.62
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s29_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s29_1.raw
destroy all
alter vs dc = 0.6
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s30_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s30_1.raw
destroy all
alter vs dc = 0.58
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s31_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s31_1.raw
destroy all
alter vs dc = 0.56
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s32_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s32_1.raw
destroy all
alter vs dc = 0.54
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s33_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s33_1.raw
destroy all
alter vs dc = 0.52
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s34_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s34_1.raw
destroy all
alter vs dc = 0.5
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s35_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s35_1.raw
destroy all
alter vs dc = 0.45
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s36_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s36_1.raw
destroy all
alter vs dc = 0.4
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s37_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s37_1.raw
destroy all
alter vs dc = 0.35
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s38_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s38_1.raw
destroy all
alter vs dc = 0.3
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s39_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s39_1.raw
destroy all
alter vs dc = 0.25
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s40_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s40_1.raw
destroy all
alter vs dc = 0.2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s41_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s41_1.raw
destroy all
alter vs dc = 0.15
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s42_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s42_1.raw
destroy all
alter vs dc = 0.1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s43_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s43_1.raw
destroy all
alter vs dc = 0.05
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s44_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s44_1.raw
destroy all
alter vs dc = 0
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s45_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s45_1.raw
destroy all
alter vs dc = -0.05
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s46_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s46_1.raw
destroy all
alter vs dc = -0.1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s47_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s47_1.raw
destroy all
alter vs dc = -0.15
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s48_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s48_1.raw
destroy all
alter vs dc = -0.2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s49_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s49_1.raw
destroy all
alter vs dc = -0.25
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s50_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s50_1.raw
destroy all
alter vs dc = -0.3
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s51_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s51_1.raw
destroy all
alter vs dc = -0.35
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s52_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s52_1.raw
destroy all
alter vs dc = -0.4
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s53_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s53_1.raw
destroy all
alter vs dc = -0.45
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s54_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s54_1.raw
destroy all
alter vs dc = -0.5
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s55_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s55_1.raw
destroy all
alter vs dc = -0.55
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s56_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s56_1.raw
destroy all
alter vs dc = -0.6
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s57_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s57_1.raw
destroy all
alter vs dc = -0.65
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s58_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s58_1.raw
destroy all
alter vs dc = -0.7
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s59_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s59_1.raw
destroy all
alter vs dc = -0.75
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s60_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s60_1.raw
destroy all
alter vs dc = -0.8
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s61_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s61_1.raw
destroy all
alter vs dc = -0.85
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s62_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s62_1.raw
destroy all
alter vs dc = -0.9
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s63_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s63_1.raw
destroy all
alter vs dc = -0.95
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s64_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s64_1.raw
destroy all
alter vs dc = -1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s65_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s65_1.raw
destroy all
alter vs dc = -1.05
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s66_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s66_1.raw
destroy all
alter vs dc = -1.1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s67_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s67_1.raw
destroy all
alter vs dc = -1.15
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s68_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s68_1.raw
destroy all
alter vs dc = -1.2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s69_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s69_1.raw
destroy all
alter vs dc = -1.25
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s70_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s70_1.raw
destroy all
alter vs dc = -1.3
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s71_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s71_1.raw
destroy all
alter vs dc = -1.35
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s72_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s72_1.raw
destroy all
alter vs dc = -1.4
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s73_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s73_1.raw
destroy all
alter vs dc = -1.45
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s74_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s74_1.raw
destroy all
alter vs dc = -1.5
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s75_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s75_1.raw
destroy all
alter vs dc = -1.55
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s76_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s76_1.raw
destroy all
alter vs dc = -1.6
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s77_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s77_1.raw
destroy all
alter vs dc = -1.65
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s78_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s78_1.raw
destroy all
alter vs dc = -1.7
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s79_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s79_1.raw
destroy all
alter vs dc = -1.75
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s80_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s80_1.raw
destroy all
alter vs dc = -1.8
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s81_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s81_1.raw
destroy all
alter vs dc = -1.85
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s82_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s82_1.raw
destroy all
alter vs dc = -1.9
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s83_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s83_1.raw
destroy all
alter vs dc = -1.95
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s84_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s84_1.raw
destroy all
alter vs dc = -2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s85_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s85_1.raw
destroy all
alter vs dc = -2.05
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s86_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s86_1.raw
destroy all
alter vs dc = -2.1
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s87_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s87_1.raw
destroy all
alter vs dc = -2.15
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s88_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s88_1.raw
destroy all
alter vs dc = -2.2
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s89_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s89_1.raw
destroy all
alter vs dc = -2.25
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s90_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s90_1.raw
destroy all
alter vs dc = -2.3
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s91_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s91_1.raw
destroy all
alter vs dc = -2.35
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s92_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s92_1.raw
destroy all
alter vs dc = -2.4
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s93_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s93_1.raw
destroy all
alter vs dc = -2.45
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s94_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s94_1.raw
destroy all
alter vs dc = -2.5
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s95_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s95_1.raw
destroy all
alter vs dc = -2.55
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s96_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s96_1.raw
destroy all
alter vs dc = -2.6
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s97_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s97_1.raw
destroy all
alter vs dc = -2.65
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s98_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s98_1.raw
destroy all
alter vs dc = -2.7
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s99_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s99_1.raw
destroy all
alter vs dc = -2.75
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s100_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s100_1.raw
destroy all
alter vs dc = -2.8
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s101_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s101_1.raw
destroy all
alter vs dc = -2.85
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s102_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s102_1.raw
destroy all
alter vs dc = -2.9
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s103_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s103_1.raw
destroy all
alter vs dc = -2.95
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s104_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s104_1.raw
destroy all
alter vs dc = -3
dc vg 1.2 -3 -0.05 vd 1.2 0.52 -0.02
write pfet_01v8_hvt_w1_l0.15_s105_0.raw
destroy all
dc vg 1.2 -3 -0.05 vd 0.5 -3 -0.05
write pfet_01v8_hvt_w1_l0.15_s105_1.raw
destroy all
.endc
.end
