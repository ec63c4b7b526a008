v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -60 130 60 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} 135 -80 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=a dir=inout sim_pinnumber=1}
T {a} -125 -6 0 0 0.2 0.2 {}
L 4 130 -20 150 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=b dir=inout sim_pinnumber=2}
T {b} 125 -26 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout sim_pinnumber=3}
T {vss} 125 14 0 1 0.2 0.2 {}
