* Model TC of a behavioural resistor in ngspice
* Give Ra a plain value and Rb an expression of its own voltage, as the kit's xhigh_po body has,
* both with the same model TC, to show which of the two follows temperature.
.model rbody r tc1=-2.47e-3 tc2=2.7e-6 tnom=25
Ra a 0 rbody r=7741
Ia 0 a 1u
Rb b 0 rbody r={7741*(1 + 0*v(b))}
Ib 0 b 1u

.control
set num_threads=1
foreach temperature -40 27 125
  option temp=$temperature
  op
  echo study ra_$temperature $&v(a)
  echo study rb_$temperature $&v(b)
end
.endc
.end
