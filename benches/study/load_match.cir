* nfet_01v8 amplifier load pair at one diode voltage

* Move the common diode voltage until the first load carries iload
Bg g 0 V = {vbase} + {loop}*({iload} - i(Vd1))

* Feed each diode through its own meter
Vd1 g d1 0
Vd2 g d2 0
