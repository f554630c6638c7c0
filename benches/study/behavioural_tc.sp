* Model TC of a behavioural resistor in ngspice
* Ra has a plain value and a .model TC. Rb is an expression of its own voltage with the same
* .model TC, as the combined models write the xhigh_po body. Rc is the same expression with the
* TC on its instance line, as the older ngspice models write it.
* ngspice 45, 1 uA each, ngspice -b benches/study/behavioural_tc.sp (run res_behavioural):
*   Ra 9072.1, 7702.8, 6038.0 ohm at -40, 27, 125 C, the .model TC applied from its tnom of 25 C
*   Rb 7741.0 ohm at every temperature, the .model TC dropped
*   Rc 9115.9, 7741.0, 6067.9 ohm, the instance TC applied from the circuit tnom of 27 C
.model rbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25
Ra a 0 rbody r=7741
Ia 0 a 1u
Rb b 0 rbody r={7741*(1 + 0*v(b))}
Ib 0 b 1u
Rc c 0 r={7741*(1 + 0*v(c))} tc1=-2.47e-3 tc2=2.7e-6
Ic 0 c 1u

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  op
  echo study ra_$temperature $&v(a)
  echo study rb_$temperature $&v(b)
  echo study rc_$temperature $&v(c)
end
.endc
.end
