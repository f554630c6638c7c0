v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols from the port table of the startup schematic, do not edit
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
L 4 -60 100 60 100 {}
L 4 -60 0 -60 100 {}
L 4 60 0 60 100 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=G dir=inout sim_pinnumber=1}
T {G} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=A dir=inout sim_pinnumber=2}
T {A} -56 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=B dir=inout sim_pinnumber=3}
T {B} -56 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=START_N dir=out sim_pinnumber=4}
T {START_N} -56 74 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=EN dir=out sim_pinnumber=5}
T {EN} 56 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=VDD dir=inout sim_pinnumber=6}
T {VDD} 56 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=VSS dir=inout sim_pinnumber=7}
T {VSS} 56 54 0 1 0.2 0.2 {}
T {@symname} -60 -22 0 0 0.25 0.25 {}
T {@name} -60 104 0 0 0.25 0.25 {}
