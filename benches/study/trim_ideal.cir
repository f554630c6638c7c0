* bgr_core closed by an ideal amplifier
* Study testbench only: the controlled sources and supplies below are never part of bgr_core.
Xcore a b g vref iout trim0 trim1 trim2 trim3 trim4 vdd 0 bgr_core

* Supply and trim code, set by alter from the control section
Vdd vdd 0 1.8
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0

* Ideal amplifier: the mirror gate rises with B - A at 1e6 V/V, which lowers the mirror current.
* The output is clamped to 0 to 2.5 V, because unclamped sweeps jumped to G near 500 V.
* A = B gives G = 0, so the zero-current state is no solution of the bench.
Eamp g 0 TABLE {V(b,a)} = (0, 0) (2.5e-6, 2.5)

* M5 drains into a copy of VREF, so that it sees the drain voltage of M3
Ecopy icopy 0 vref 0 1
Viout iout icopy 0
