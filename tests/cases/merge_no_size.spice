* a unit with no width
.subckt broken A B
X0 A B cap_cmim l=7.45u
.ends broken
