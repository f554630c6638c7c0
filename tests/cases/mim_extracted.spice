* Test input of the MIM capacitor reader, in the form of signoff's extracted netlist:
* two units of C from CT to CB, one dummy on VSS, and wiring capacitance in both net orders
.subckt mim_array_miller CT CB VSS
X0 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
X1 CT CB sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
X2 CT CB sky130_fd_pr__cap_mim_m3_1 l=12.3 w=12.3
Cw0 CB CT 3.0e-14
Cw1 CT CB 1.0e-15
Cw2 CT VSS 2.0e-15
Cw3 CB untied_substrate 4.0e-15
Cw4 VSS untied_substrate 8.0e-15
Rsubstrate untied_substrate 0 1m
.ends mim_array_miller
