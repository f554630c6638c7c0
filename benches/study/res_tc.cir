* res_xhigh_po_1p41 unit fed by a small current
X1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={lres}
I1 0 a {itest}
