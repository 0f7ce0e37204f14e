* stop test: stop_wave.raw written after a short run, then an RC under a 1 GHz sine with a 1 fs step, which ngspice 45 runs for minutes
V1 a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 1p
.control
tran 10p 1n
write stop_wave.raw v(b)
tran 1f 20n
.endc
.end
