* Trim switch and one of its fingers, each fed iswitch from drain to source, gate at vg
Vg g 0 {vg}
Vsrc s 0 0
Isw 0 d {iswitch}
Xsw d g s 0 mos_n_trim_switch
Iunit 0 du {iswitch}
Xunit du g s 0 sky130_fd_pr__nfet_01v8 w={wf} l={lf}
