# Fill cells are kept, so the netlist holds every placed cell.
read_db $::env(FINAL_ODB)
write_verilog $::env(FINAL_NETLIST)
