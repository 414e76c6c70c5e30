.subckt henmark_trip VDD VSS VMEMS P1 P2 VSTORE VREF IBIAS TRIM0 TRIM1 TRIM2 TRIM3 CLK REFRESH RST_N TRIP

* MEMS DOMAIN
xdoubler P1 P2 VMEMS VSS doubler
xharvest VMEMS VSTORE HGATE harvest_switch
xshift_harvest TRIP HGATE VDD VMEMS VSS level_shifter
xshift_sample SAMPLE SGATE VDD VMEMS VSS level_shifter

* DIVIDER
xswitches VMEMS VTOP VDIV VG TB0 TB1 TB2 TB3 SGATE CLEAR RST_N TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS divider_switches
xarray VTOP VDIV VG TB0 TB1 TB2 TB3 VSS cap_array

* SENSING CORE
xbias IBIAS ITAIL ISTAGE IHYST ICAS OUT VDD VSS bias_mirror
xcomp VDIV VG VREF ITAIL ISTAGE IHYST ICAS OUT TRIP SAMPLE VTOP VDD VSS comparator
xwells VDIV VREF VSS input_wells

* SEQUENCER
xgate CLK HOLD GCLK VDD VSS clock_gate
xseq GCLK REFRESH RST_N SAMPLE CLEAR HOLD VDD VSS refresh_seq

* WIRE LOADS
* Estimates for a compact floorplan, the gates running about 100 um. The drawn sensing core carries its own
* wiring and plate parasitics in its extraction.
xw_hgate HGATE VSS cparasitic c=10f
xw_sgate SGATE VSS cparasitic c=10f
xw_trip TRIP VSS cparasitic c=15f
xw_sample SAMPLE VSS cparasitic c=5f
xw_clear CLEAR VSS cparasitic c=10f
xw_gclk GCLK VSS cparasitic c=5f
xw_hold HOLD VSS cparasitic c=5f
xw_vmems VMEMS VSS cparasitic c=30f

.ends henmark_trip
