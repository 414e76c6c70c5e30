.subckt henmark_trip VDD VSS VMEMS P1 P2 VSTORE VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK REFRESH RST_N TRIP

* MEMS DOMAIN
xdoubler P1 P2 VMEMS VSS doubler
xharvest VMEMS VSTORE HGATE harvest_switch
xshift_harvest TRIP HGATE VDD VMEMS VSS level_shifter
xshift_sample SAMPLE SGATE VDD VMEMS VSS level_shifter

* DIVIDER
xswitches VMEMS VTOP VDIV VG TB0 TB1 TB2 TB3 SGATE CLEAR TRIM0 TRIM1 TRIM2 TRIM3 VSS divider_switches
xarray VTOP VDIV VG TB0 TB1 TB2 TB3 VSS cap_array

* SENSING CORE
xbias IBIAS ITAIL ISTAGE IHYST VDD VSS bias_mirror
xcomp VDIV VG VREF ITAIL ISTAGE IHYST TRIP VDD VSS comparator

* SEQUENCER
xseq CLK REFRESH RST_N SAMPLE CLEAR VDD VSS refresh_seq

* WIRE LOADS
* Estimates for a compact floorplan: VDIV and VTOP stay inside the array, the gates run about 100 um.
xw_vdiv VDIV VSS cparasitic c=8f
xw_vtop VTOP VSS cparasitic c=10f
xw_hgate HGATE VSS cparasitic c=10f
xw_sgate SGATE VSS cparasitic c=10f
xw_trip TRIP VSS cparasitic c=15f
xw_sample SAMPLE VSS cparasitic c=5f
xw_clear CLEAR VSS cparasitic c=10f
xw_vmems VMEMS VSS cparasitic c=30f

* BOTTOM PLATES
* The Metal5 plates of the array face the substrate, so their parasitic lands on VTOP and the trim nodes.
xp_vtop VTOP VSS cparasitic c=24f
xp_tb0 TB0 VSS cparasitic c=0.75f
xp_tb1 TB1 VSS cparasitic c=1.5f
xp_tb2 TB2 VSS cparasitic c=3f
xp_tb3 TB3 VSS cparasitic c=6f
.ends henmark_trip
