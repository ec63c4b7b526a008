v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -120 130 120 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
T {@name} 135 -140 0 0 0.2 0.2 {}
L 4 -150 -80 -130 -80 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=in dir=inout sim_pinnumber=1}
T {in} -125 -86 0 0 0.2 0.2 {}
L 4 -150 -40 -130 -40 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=gate_l dir=inout sim_pinnumber=2}
T {gate_l} -125 -46 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=source dir=inout sim_pinnumber=4}
T {source} -125 -6 0 0 0.2 0.2 {}
L 4 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=vbias dir=inout sim_pinnumber=5}
T {vbias} -125 34 0 0 0.2 0.2 {}
L 4 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=vcas dir=inout sim_pinnumber=6}
T {vcas} -125 74 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=drain dir=inout sim_pinnumber=3}
T {drain} 125 -46 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout sim_pinnumber=7}
T {vdd} 125 -6 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout sim_pinnumber=8}
T {vss} 125 34 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=sink dir=inout sim_pinnumber=9}
T {sink} 125 74 0 1 0.2 0.2 {}
