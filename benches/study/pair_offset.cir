* lvt input pair offset at equal drain currents
VDD vdd 0 {vdd}
Itail vdd s {itail}

* Hold the drains at the load diode voltage
Vda da 0 {vdrain}
Vdb db 0 {vdrain}

* Hold gate A at the common mode and move gate B until the drain currents are equal
Vga ga 0 {vcm}
Bgb gb 0 V = {vcm} - {loop}*(i(Vda) - i(Vdb))
