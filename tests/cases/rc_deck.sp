* rc step for the stop conditions
V1 in 0 PWL(0 0 1u 1)
R1 in out 1k
C1 out 0 1n
.end
