* two groups of units and one wire capacitor
.subckt pair A B C
Cw0 A C 1.5e-15
X0 A B cap_cmim l=7.45u w=7.45u
X1 A B cap_cmim l=7.45u w=7.45u
X2 A B cap_cmim l=7.45u w=7.45u
X3 A B cap_cmim l=7.45u w=7.45u
X4 A C cap_cmim l=7.45u w=7.45u
.ends pair
