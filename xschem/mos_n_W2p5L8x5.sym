v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols from the port list of mos_n_W2p5L8x5, do not edit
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
B 5 -82.5 17.5 -77.5 22.5 {name=D dir=inout sim_pinnumber=1 layer_name=met1}
T {D} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=G dir=in sim_pinnumber=2 layer_name=met2}
T {G} -56 34 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=S dir=inout sim_pinnumber=3 layer_name=met1}
T {S} 56 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=B dir=inout sim_pinnumber=4 layer_name=met1}
T {B} 56 34 0 1 0.2 0.2 {}
T {@symname} -60 -22 0 0 0.25 0.25 {}
T {@name} -60 64 0 0 0.25 0.25 {}
