* pfet_01v8 core mirror M1 to M5 at equal drain voltage
VDD vdd 0 {vdd}

* Move the gate until M1 carries iref
Bg g 0 V = {vdd - vdrop} + {loop}*(i(Vd1) - {iref})

* Place two units a device
X11 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X12 d1 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X21 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X22 d2 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X31 d3 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X32 d3 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X41 d4 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X42 d4 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X51 d5 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}
X52 d5 g vdd vdd sky130_fd_pr__pfet_01v8 w={wu} l={lu}

* Hold the drains one volt below the supply
Vd1 d1 0 {vdd - vdrop}
Vd2 d2 0 {vdd - vdrop}
Vd3 d3 0 {vdd - vdrop}
Vd4 d4 0 {vdd - vdrop}
Vd5 d5 0 {vdd - vdrop}
