v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -100 130 100 {}
T {@symname} -60 -120 0 0 0.3 0.3 {}
T {@name} 135 -120 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=gate dir=inout sim_pinnumber=1}
T {gate} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=comp dir=inout sim_pinnumber=2}
T {comp} -125 -26 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=vcas dir=inout sim_pinnumber=5}
T {vcas} -125 14 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=vpc dir=inout sim_pinnumber=6}
T {vpc} -125 54 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=drain dir=inout sim_pinnumber=3}
T {drain} 125 -46 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=source dir=inout sim_pinnumber=4}
T {source} 125 -6 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout sim_pinnumber=7}
T {vss} 125 34 0 1 0.2 0.2 {}
L 4 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=rep_gate dir=inout sim_pinnumber=8}
T {rep_gate} -125 94 0 0 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=rep_drain dir=inout sim_pinnumber=9}
T {rep_drain} 125 74 0 1 0.2 0.2 {}
