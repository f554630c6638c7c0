** Written by make netlist: xschem netlist of xschem/bgr.sch
.subckt bgr VREF IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
*.PININFO VREF:O IOUT:O TRIM0:I TRIM1:I TRIM2:I TRIM3:I TRIM4:I VDD:B VSS:B
XCORE A B G VC IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bgr_core
XAMP B A G START_N VDD VSS amp
XSTART G A B START_N EN VDD VSS startup
XFILT VC VREF EN VSS vref_filter
.ends

* expanding   symbol:  bgr_core.sym # of pins=12
** sym_path: xschem/bgr_core.sym
** Written by make netlist: xschem netlist of xschem/bgr_core.sch
.subckt bgr_core A B G VREF IOUT TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
*.PININFO A:B B:B G:B VREF:O IOUT:O TRIM0:I TRIM1:I TRIM2:I TRIM3:I TRIM4:I VDD:B VSS:B
XQ12 A E2 VSS pnp_array_W3p40L3p40
XQ3 E3 VSS VSS pnp_array_W3p40L3p40
XM G A B VREF E3 IOUT VDD mirror_p_core
XR2 VSS A VSS B TA1 TA3 TA7 TA15 TA31 TB1 TB3 TB7 TB15 TB31 VSS res_string_R2_L5p30
XR4 E3 A E3 B E3 E3 VSS res_string_R4_L5p30
XR13 E2 B VSS VREF VSS res_string_R1R3_L5p30
XSA0 TA1 TRIM0 VSS VSS mos_n_trim_switch
XSA1 TA3 TRIM1 TA1 VSS mos_n_trim_switch
XSA2 TA7 TRIM2 TA3 VSS mos_n_trim_switch
XSA3 TA15 TRIM3 TA7 VSS mos_n_trim_switch
XSA4 TA31 TRIM4 TA15 VSS mos_n_trim_switch
XSB0 TB1 TRIM0 VSS VSS mos_n_trim_switch
XSB1 TB3 TRIM1 TB1 VSS mos_n_trim_switch
XSB2 TB7 TRIM2 TB3 VSS mos_n_trim_switch
XSB3 TB15 TRIM3 TB7 VSS mos_n_trim_switch
XSB4 TB31 TRIM4 TB15 VSS mos_n_trim_switch
.ends


* expanding   symbol:  amp.sym # of pins=6
** sym_path: xschem/amp.sym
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


* expanding   symbol:  startup.sym # of pins=7
** sym_path: xschem/startup.sym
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


* expanding   symbol:  vref_filter.sym # of pins=4
** sym_path: xschem/vref_filter.sym
** Written by make netlist: xschem netlist of xschem/vref_filter.sch
.subckt vref_filter IN OUT EN VSS
*.PININFO IN:I OUT:O EN:I VSS:B
XRF IN OUT VSS res_string_RF_W0p35
XCF OUT OUT VSS mim_array_filter
XSW IN EN OUT VSS mos_n_W1L0p5
.ends

