* Reference core held near zero current by .nodeset
* Include it after the models and core_ideal.cir, the core with an ideal amplifier.
* With A and B both under a diode's turn-on, the diodes carry almost nothing and A equals B,
* so the ideal loop settles in a false state, which the operating-point window must refuse.
.nodeset v(a)=0.05 v(e2)=0.04 v(e3)=0.05 v(vref)=0.02

.control
set num_threads=1
op
echo false_state ibranch $&i(vbranch)
echo false_state va $&v(a)
echo false_state vb $&v(b)
.endc
