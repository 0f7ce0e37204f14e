Vc1_D c1_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Vc1_D c1_D 0 PWL(0 0)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Vc1_D c1_D 0 PWL(0 1.8 9e-10 1.8 9.2e-10 0)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Vc1_D c1_D 0 PWL(0 1.8)
Vc1_GATE c1_GATE 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Vc1_CLK c1_CLK 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Vc1_D c1_D 0 PWL(0 0 9e-10 0 9.2e-10 1.8)
Vc1_CLK c1_CLK 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Vc1_D c1_D 0 PWL(0 0 6e-10 0 6.2e-10 1.8)
Vc1_CLK c1_CLK 0 PWL(0 0 3e-10 0 3.2e-10 1.8 7e-10 1.8 7.2e-10 0)
Vc1_D c1_D 0 PWL(0 1.8 9e-10 1.8 9.2e-10 0)
Vc1_CLK c1_CLK 0 PWL(0 0 3e-10 0 3.2e-10 1.8)
Vc1_D c1_D 0 PWL(0 1.8 6e-10 1.8 6.2e-10 0)
