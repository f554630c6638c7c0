v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols --schematic from the connection table of bgr, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -200 0 0 0 {name=p1 lab=VREF}
C {opin.sym} -200 20 0 0 {name=p2 lab=IOUT}
C {ipin.sym} -200 40 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -200 60 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -200 80 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -200 100 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -200 120 0 0 {name=p7 lab=TRIM4}
C {iopin.sym} -200 140 0 0 {name=p8 lab=VDD}
C {iopin.sym} -200 160 0 0 {name=p9 lab=VSS}
C {bgr_core.sym} 0 0 0 0 {name=XCORE}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=A}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=B}
C {lab_pin.sym} -80 60 0 0 {name=l3 lab=G}
C {lab_pin.sym} -80 80 0 0 {name=l4 lab=VC}
C {lab_pin.sym} -80 100 0 0 {name=l5 lab=IOUT}
C {lab_pin.sym} -80 120 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} 80 20 0 1 {name=l7 lab=TRIM1}
C {lab_pin.sym} 80 40 0 1 {name=l8 lab=TRIM2}
C {lab_pin.sym} 80 60 0 1 {name=l9 lab=TRIM3}
C {lab_pin.sym} 80 80 0 1 {name=l10 lab=TRIM4}
C {lab_pin.sym} 80 100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 80 120 0 1 {name=l12 lab=VSS}
C {amp.sym} 260 0 0 0 {name=XAMP}
C {lab_pin.sym} 180 20 0 0 {name=l13 lab=B}
C {lab_pin.sym} 180 40 0 0 {name=l14 lab=A}
C {lab_pin.sym} 180 60 0 0 {name=l15 lab=G}
C {lab_pin.sym} 340 20 0 1 {name=l16 lab=START_N}
C {lab_pin.sym} 340 40 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 340 60 0 1 {name=l18 lab=VSS}
C {startup.sym} 520 0 0 0 {name=XSTART}
C {lab_pin.sym} 440 20 0 0 {name=l19 lab=G}
C {lab_pin.sym} 440 40 0 0 {name=l20 lab=A}
C {lab_pin.sym} 440 60 0 0 {name=l21 lab=B}
C {lab_pin.sym} 440 80 0 0 {name=l22 lab=START_N}
C {lab_pin.sym} 600 20 0 1 {name=l23 lab=EN}
C {lab_pin.sym} 600 40 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 600 60 0 1 {name=l25 lab=VSS}
C {vref_filter.sym} 780 0 0 0 {name=XFILT}
C {lab_pin.sym} 700 20 0 0 {name=l26 lab=VC}
C {lab_pin.sym} 700 40 0 0 {name=l27 lab=VREF}
C {lab_pin.sym} 860 20 0 1 {name=l28 lab=EN}
C {lab_pin.sym} 860 40 0 1 {name=l29 lab=VSS}
