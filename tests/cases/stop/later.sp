* stop test: the divider of earlier.sp with R1 of 3k, printing v(b) and writing stop_wave.raw
V1 a 0 1
R0 a b 1k
R1 b 0 3k
.control
op
print v(b)
write stop_wave.raw v(a) v(b)
.endc
.end
