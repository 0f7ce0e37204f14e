* an RC under a 1 GHz sine with a 1 fs step: ngspice 45 runs it for minutes, longer than any test waits
V1 a 0 SIN(0 1 1G)
R1 a b 1k
C1 b 0 1p
.control
tran 1f 20n
.endc
.end
