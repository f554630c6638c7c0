* A model library of the made-up kit nokit, garbled on purpose
.lib tt
.model nokit_pnp pnp is=
+ bf = = 16
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
Qbroken c b e nokit_missing_model
.endl tt
