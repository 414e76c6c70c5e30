* a unit with its length cut off
.subckt broken A B
X0 A B cap_cmim w=7.45u l=7.45u
X1 A B cap_cmim w=7.45u l=7.4#u
.ends broken
