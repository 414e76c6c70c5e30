* the same two nets with opposite top plates
.subckt flip A B
X0 A B cap_cmim w=7.45u l=7.45u
X1 B A cap_cmim w=7.45u l=7.45u
X2 A B cap_cmim w=7.45u
+ l=7.45u
.ends flip
