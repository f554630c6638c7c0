v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols from the port list of res_string_RF_W0p35, do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
spice_primitive=true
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
B 5 -82.5 17.5 -77.5 22.5 {name=RA1 dir=inout sim_pinnumber=1 layer_name=met2}
T {RA1} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RA2 dir=inout sim_pinnumber=2 layer_name=met2}
T {RA2} -56 34 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=VSS dir=inout sim_pinnumber=3 layer_name=met1}
T {VSS} 56 14 0 1 0.2 0.2 {}
T {@symname} -60 -22 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.25 0.25 {}
