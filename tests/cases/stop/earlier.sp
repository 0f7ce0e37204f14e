* stop test: a divider whose run ends at once, printing v(b) and writing stop_wave.raw
V1 a 0 1
R0 a b 1k
R1 b 0 1k
.control
op
print v(b)
write stop_wave.raw v(a) v(b)
.endc
.end
