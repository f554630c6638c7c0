** Written by make netlist: xschem netlist of xschem/amp.sch
.subckt amp INP INN OUT START_N VDD VSS
*.PININFO INP:I INN:I OUT:O START_N:I VDD:B VSS:B
XT OUT S VDD mirror_p_tail
XP INP INN DA DB S S input_pair_lvt_large
XLA DA OUT VSS mirror_n_amp
XLB DB X VSS mirror_n_amp
XPU X OUT VDD mirror_p_amp
XCM OUT DA VSS mim_array_miller
XST DA START_N VDD VDD mos_p_W1L4
.ends
