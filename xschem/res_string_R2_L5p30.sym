v {xschem version=3.4.7 file_version=1.2
* Written by python3 -m cliprim.symbols from the port list of res_string_R2_L5p30, do not edit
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
L 4 -60 180 60 180 {}
L 4 -60 0 -60 180 {}
L 4 60 0 60 180 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RA1 dir=inout sim_pinnumber=1 layer_name=met2}
T {RA1} -56 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=RA2 dir=inout sim_pinnumber=2 layer_name=met2}
T {RA2} -56 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RB1 dir=inout sim_pinnumber=3 layer_name=met2}
T {RB1} -56 54 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=RB2 dir=inout sim_pinnumber=4 layer_name=met2}
T {RB2} -56 74 0 0 0.2 0.2 {}
L 4 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=TA1 dir=inout sim_pinnumber=5 layer_name=met2}
T {TA1} -56 94 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
B 5 -82.5 117.5 -77.5 122.5 {name=TA3 dir=inout sim_pinnumber=6 layer_name=met2}
T {TA3} -56 114 0 0 0.2 0.2 {}
L 4 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=TA7 dir=inout sim_pinnumber=7 layer_name=met2}
T {TA7} -56 134 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=TA15 dir=inout sim_pinnumber=8 layer_name=met2}
T {TA15} -56 154 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=TA31 dir=inout sim_pinnumber=9 layer_name=met2}
T {TA31} 56 14 0 1 0.2 0.2 {}
L 4 80 40 60 40 {}
B 5 77.5 37.5 82.5 42.5 {name=TB1 dir=inout sim_pinnumber=10 layer_name=met2}
T {TB1} 56 34 0 1 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=TB3 dir=inout sim_pinnumber=11 layer_name=met2}
T {TB3} 56 54 0 1 0.2 0.2 {}
L 4 80 80 60 80 {}
B 5 77.5 77.5 82.5 82.5 {name=TB7 dir=inout sim_pinnumber=12 layer_name=met2}
T {TB7} 56 74 0 1 0.2 0.2 {}
L 4 80 100 60 100 {}
B 5 77.5 97.5 82.5 102.5 {name=TB15 dir=inout sim_pinnumber=13 layer_name=met2}
T {TB15} 56 94 0 1 0.2 0.2 {}
L 4 80 120 60 120 {}
B 5 77.5 117.5 82.5 122.5 {name=TB31 dir=inout sim_pinnumber=14 layer_name=met2}
T {TB31} 56 114 0 1 0.2 0.2 {}
L 4 80 140 60 140 {}
B 5 77.5 137.5 82.5 142.5 {name=VSS dir=inout sim_pinnumber=15 layer_name=met1}
T {VSS} 56 134 0 1 0.2 0.2 {}
T {@symname} -60 -22 0 0 0.25 0.25 {}
T {@name} -60 184 0 0 0.25 0.25 {}
