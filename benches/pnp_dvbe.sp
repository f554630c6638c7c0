* PNP array delta-VBE at equal emitter currents
.param ibranch=1.5u
Xdut e1 e2 0 pnp_array_W3p40L3p40
Ie1 0 e1 {ibranch}
Ie2 0 e2 {ibranch}

* kT/q ln 8, the ideal delta-VBE of a 1:8 pair at the simulated temperature
Bideal ideal 0 V = 8.617333262e-5*(temper+273.15)*ln(8)

.control
op
let dvbe_mv = 1000*(v(e1) - v(e2))
let dvbe_ratio = (v(e1) - v(e2))/v(ideal)
let vbe1_mv = 1000*v(e1)
print dvbe_mv dvbe_ratio vbe1_mv
.endc
.end
