* One core resistor unit, the trim step, fed istep
Xstep a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={lstep}
Istep 0 a {istep}
