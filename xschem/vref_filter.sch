v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols --schematic from the connection table of vref_filter, do not edit
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} -200 20 0 0 {name=p2 lab=OUT}
C {ipin.sym} -200 40 0 0 {name=p3 lab=EN}
C {iopin.sym} -200 60 0 0 {name=p4 lab=VSS}
C {res_string_RF_W0p35.sym} 0 0 0 0 {name=XRF}
C {lab_pin.sym} -80 20 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -80 40 0 0 {name=l2 lab=OUT}
C {lab_pin.sym} 80 20 0 1 {name=l3 lab=VSS}
C {mim_array_filter.sym} 260 0 0 0 {name=XCF}
C {lab_pin.sym} 180 20 0 0 {name=l4 lab=OUT}
C {lab_pin.sym} 180 40 0 0 {name=l5 lab=OUT}
C {lab_pin.sym} 340 20 0 1 {name=l6 lab=VSS}
C {mos_n_W1L0p5.sym} 520 0 0 0 {name=XSW}
C {lab_pin.sym} 440 20 0 0 {name=l7 lab=IN}
C {lab_pin.sym} 440 40 0 0 {name=l8 lab=EN}
C {lab_pin.sym} 600 20 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 600 40 0 1 {name=l10 lab=VSS}
