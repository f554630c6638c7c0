** Written by make netlist: xschem netlist of xschem/vref_filter.sch
.subckt vref_filter IN OUT EN VSS
*.PININFO IN:I OUT:O EN:I VSS:B
XRF IN OUT VSS res_string_RF_W0p35
XCF OUT OUT VSS mim_array_filter
XSW IN EN OUT VSS mos_n_W1L0p5
.ends
