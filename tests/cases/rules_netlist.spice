* extracted netlist naming one drawn cell and one cell without a GDS
.subckt lub_25um A B
C1 A B 1f
.ends lub_25um
.subckt undrawn A B
R1 A B 1k
.ends undrawn
