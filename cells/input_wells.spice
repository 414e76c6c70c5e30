.subckt input_wells VDIV VREF VSS
* No MOS model carries an n-well's junction to the substrate, and extraction adds none, so the two input wells
* get it here from their drawn size (comparator layout, 0.92 um by 12.13 um each). It leaks from VDIV and adds
* its capacitance there.
xdiv VDIV VSS ddnwpsub w=0.92u l=12.13u
xref VREF VSS ddnwpsub w=0.92u l=12.13u
.ends input_wells
