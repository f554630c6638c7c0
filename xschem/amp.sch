v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols --schematic from the connection table of amp, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 20 0 0 {name=p2 lab=INN}
C {opin.sym} -200 40 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 60 0 0 {name=p4 lab=START_N}
C {iopin.sym} -200 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -200 100 0 0 {name=p6 lab=VSS}
C {mirror_p_tail.sym} 0 0 0 0 {name=XT}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=OUT}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=S}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=VDD}
C {input_pair_lvt_large.sym} 260 0 0 0 {name=XP}
C {lab_pin.sym} 180 20 0 0 {name=l4 lab=INP}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 180 60 0 0 {name=l6 lab=DA}
C {lab_pin.sym} 340 20 0 1 {name=l7 lab=DB}
C {lab_pin.sym} 340 40 0 1 {name=l8 lab=S}
C {lab_pin.sym} 340 60 0 1 {name=l9 lab=S}
C {mirror_n_amp.sym} 520 0 0 0 {name=XLA}
C {lab_pin.sym} 440 20 0 0 {name=l10 lab=DA}
C {lab_pin.sym} 440 40 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 600 20 0 1 {name=l12 lab=VSS}
C {mirror_n_amp.sym} 780 0 0 0 {name=XLB}
C {lab_pin.sym} 700 20 0 0 {name=l13 lab=DB}
C {lab_pin.sym} 700 40 0 0 {name=l14 lab=X}
C {lab_pin.sym} 860 20 0 1 {name=l15 lab=VSS}
C {mirror_p_amp.sym} 1040 0 0 0 {name=XPU}
C {lab_pin.sym} 960 20 0 0 {name=l16 lab=X}
C {lab_pin.sym} 960 40 0 0 {name=l17 lab=OUT}
C {lab_pin.sym} 1120 20 0 1 {name=l18 lab=VDD}
C {mim_array_miller.sym} 1300 0 0 0 {name=XCM}
C {lab_pin.sym} 1220 20 0 0 {name=l19 lab=OUT}
C {lab_pin.sym} 1220 40 0 0 {name=l20 lab=DA}
C {lab_pin.sym} 1380 20 0 1 {name=l21 lab=VSS}
C {mos_p_W1L4.sym} 1560 0 0 0 {name=XST}
C {lab_pin.sym} 1480 20 0 0 {name=l22 lab=DA}
C {lab_pin.sym} 1480 40 0 0 {name=l23 lab=START_N}
C {lab_pin.sym} 1640 20 0 1 {name=l24 lab=VDD}
C {lab_pin.sym} 1640 40 0 1 {name=l25 lab=VDD}
