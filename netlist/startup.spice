** Written by make netlist: xschem netlist of xschem/startup.sch
.subckt startup G A B START_N EN VDD VSS
*.PININFO G:B A:B B:B START_N:O EN:O VDD:B VSS:B
XRS VDD N VSS res_string_RS_L42p40
XND N N VSS VSS mos_n_W1L4
XPD START_N N VSS VSS mos_n_W2p5L8x5
XSN START_N G VDD VDD mos_p_W6L4f2
XIA A START_N VDD VDD mos_p_W1L8x15
XIB B START_N VDD VDD mos_p_W1L8x15
XI1P SB START_N VDD VDD mos_p_W1L0p5
XI1N SB START_N VSS VSS mos_n_W1L0p5
XGS G SB GM VSS mos_n_W1L0p5
XGM GM N VSS VSS mos_n_W1L4
XHR H SB VSS VSS mos_n_W1L0p5
XHC H G VDD VDD mos_p_W1L8x15
XCH VSS H VSS VSS mos_n_W8L8f16
XI2P EN H VDD VDD mos_p_W1L4
XI2N EN H VSS VSS mos_n_W1L4
.ends
