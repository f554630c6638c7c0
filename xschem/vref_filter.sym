v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols from the port table of the vref_filter schematic, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 60 0 {}
L 4 -60 60 60 60 {}
L 4 -60 0 -60 60 {}
L 4 60 0 60 60 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=IN dir=in sim_pinnumber=1}
T {IN} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=OUT dir=out sim_pinnumber=2}
T {OUT} -56 34 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=EN dir=in sim_pinnumber=3}
T {EN} 56 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VSS dir=inout sim_pinnumber=4}
T {VSS} 56 34 0 1 0.2 0.2 {}
T {@symname} -60 -22 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.25 0.25 {}
