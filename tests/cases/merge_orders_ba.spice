* a unit pair and a single unit, the single first
.subckt order P Q R
X2 P R cap_cmim w=10u l=5u
Cw0 Q R 2f
X1 P Q cap_cmim w=7.45u l=7.45u
X0 P Q cap_cmim w=7.45u l=7.45u
.ends order
