v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols --schematic from the connection table of startup, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=G}
C {iopin.sym} -200 20 0 0 {name=p2 lab=A}
C {iopin.sym} -200 40 0 0 {name=p3 lab=B}
C {opin.sym} -200 60 0 0 {name=p4 lab=START_N}
C {opin.sym} -200 80 0 0 {name=p5 lab=EN}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VDD}
C {iopin.sym} -200 120 0 0 {name=p7 lab=VSS}
C {res_string_RS_L42p40.sym} 0 0 0 0 {name=XRS}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=N}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=VSS}
C {mos_n_W1L4.sym} 260 0 0 0 {name=XND}
C {lab_pin.sym} 180 20 0 0 {name=l4 lab=N}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=N}
C {lab_pin.sym} 340 20 0 1 {name=l6 lab=VSS}
C {lab_pin.sym} 340 40 0 1 {name=l7 lab=VSS}
C {mos_n_W2p5L8x5.sym} 520 0 0 0 {name=XPD}
C {lab_pin.sym} 440 20 0 0 {name=l8 lab=START_N}
C {lab_pin.sym} 440 40 0 0 {name=l9 lab=N}
C {lab_pin.sym} 600 20 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 600 40 0 1 {name=l11 lab=VSS}
C {mos_p_W6L4f2.sym} 780 0 0 0 {name=XSN}
C {lab_pin.sym} 700 20 0 0 {name=l12 lab=START_N}
C {lab_pin.sym} 700 40 0 0 {name=l13 lab=G}
C {lab_pin.sym} 860 20 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 860 40 0 1 {name=l15 lab=VDD}
C {mos_p_W1L8x15.sym} 1040 0 0 0 {name=XIA}
C {lab_pin.sym} 960 20 0 0 {name=l16 lab=A}
C {lab_pin.sym} 960 40 0 0 {name=l17 lab=START_N}
C {lab_pin.sym} 1120 20 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 1120 40 0 1 {name=l19 lab=VDD}
C {mos_p_W1L8x15.sym} 1300 0 0 0 {name=XIB}
C {lab_pin.sym} 1220 20 0 0 {name=l20 lab=B}
C {lab_pin.sym} 1220 40 0 0 {name=l21 lab=START_N}
C {lab_pin.sym} 1380 20 0 1 {name=l22 lab=VDD}
C {lab_pin.sym} 1380 40 0 1 {name=l23 lab=VDD}
C {mos_p_W1L0p5.sym} 1560 0 0 0 {name=XI1P}
C {lab_pin.sym} 1480 20 0 0 {name=l24 lab=SB}
C {lab_pin.sym} 1480 40 0 0 {name=l25 lab=START_N}
C {lab_pin.sym} 1640 20 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 1640 40 0 1 {name=l27 lab=VDD}
C {mos_n_W1L0p5.sym} 1820 0 0 0 {name=XI1N}
C {lab_pin.sym} 1740 20 0 0 {name=l28 lab=SB}
C {lab_pin.sym} 1740 40 0 0 {name=l29 lab=START_N}
C {lab_pin.sym} 1900 20 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1900 40 0 1 {name=l31 lab=VSS}
C {mos_n_W1L0p5.sym} 2080 0 0 0 {name=XGS}
C {lab_pin.sym} 2000 20 0 0 {name=l32 lab=G}
C {lab_pin.sym} 2000 40 0 0 {name=l33 lab=SB}
C {lab_pin.sym} 2160 20 0 1 {name=l34 lab=GM}
C {lab_pin.sym} 2160 40 0 1 {name=l35 lab=VSS}
C {mos_n_W1L4.sym} 2340 0 0 0 {name=XGM}
C {lab_pin.sym} 2260 20 0 0 {name=l36 lab=GM}
C {lab_pin.sym} 2260 40 0 0 {name=l37 lab=N}
C {lab_pin.sym} 2420 20 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 2420 40 0 1 {name=l39 lab=VSS}
C {mos_n_W1L0p5.sym} 2600 0 0 0 {name=XHR}
C {lab_pin.sym} 2520 20 0 0 {name=l40 lab=H}
C {lab_pin.sym} 2520 40 0 0 {name=l41 lab=SB}
C {lab_pin.sym} 2680 20 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2680 40 0 1 {name=l43 lab=VSS}
C {mos_p_W1L8x15.sym} 2860 0 0 0 {name=XHC}
C {lab_pin.sym} 2780 20 0 0 {name=l44 lab=H}
C {lab_pin.sym} 2780 40 0 0 {name=l45 lab=G}
C {lab_pin.sym} 2940 20 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2940 40 0 1 {name=l47 lab=VDD}
C {mos_n_W8L8f16.sym} 3120 0 0 0 {name=XCH}
C {lab_pin.sym} 3040 20 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} 3040 40 0 0 {name=l49 lab=H}
C {lab_pin.sym} 3200 20 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 3200 40 0 1 {name=l51 lab=VSS}
C {mos_p_W1L4.sym} 3380 0 0 0 {name=XI2P}
C {lab_pin.sym} 3300 20 0 0 {name=l52 lab=EN}
C {lab_pin.sym} 3300 40 0 0 {name=l53 lab=H}
C {lab_pin.sym} 3460 20 0 1 {name=l54 lab=VDD}
C {lab_pin.sym} 3460 40 0 1 {name=l55 lab=VDD}
C {mos_n_W1L4.sym} 3640 0 0 0 {name=XI2N}
C {lab_pin.sym} 3560 20 0 0 {name=l56 lab=EN}
C {lab_pin.sym} 3560 40 0 0 {name=l57 lab=H}
C {lab_pin.sym} 3720 20 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 3720 40 0 1 {name=l59 lab=VSS}
