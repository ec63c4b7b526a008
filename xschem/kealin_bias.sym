v {xschem version=3.4.8RC file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -130 -150 130 150 {}
T {@symname} -60 -170 0 0 0.3 0.3 {}
T {@name} 135 -170 0 0 0.2 0.2 {}
L 4 -150 -100 -130 -100 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=iref dir=inout sim_pinnumber=1}
T {iref} -125 -106 0 0 0.2 0.2 {}
L 4 -150 -60 -130 -60 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=en dir=inout sim_pinnumber=2}
T {en} -125 -66 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=trim3 dir=inout sim_pinnumber=3}
T {trim3} -125 -26 0 0 0.2 0.2 {}
L 4 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=trim2 dir=inout sim_pinnumber=4}
T {trim2} -125 14 0 0 0.2 0.2 {}
L 4 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=trim1 dir=inout sim_pinnumber=5}
T {trim1} -125 54 0 0 0.2 0.2 {}
L 4 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=trim0 dir=inout sim_pinnumber=6}
T {trim0} -125 94 0 0 0.2 0.2 {}
L 4 130 -80 150 -80 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vbias_out dir=inout sim_pinnumber=7}
T {vbias_out} 125 -86 0 1 0.2 0.2 {}
L 4 130 -40 150 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vbias_pre dir=inout sim_pinnumber=8}
T {vbias_pre} 125 -46 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vcas dir=inout sim_pinnumber=9}
T {vcas} 125 -6 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vcas_pre dir=inout sim_pinnumber=10}
T {vcas_pre} 125 34 0 1 0.2 0.2 {}
L 4 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=vpc dir=inout sim_pinnumber=11}
T {vpc} 125 74 0 1 0.2 0.2 {}
L 4 0 -170 0 -150 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout sim_pinnumber=12}
T {vdd} -10 -146 0 0 0.2 0.2 {}
L 4 0 170 0 150 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout sim_pinnumber=13}
T {vss} -10 134 0 0 0.2 0.2 {}
L 4 130 120 150 120 {}
B 5 147.5 117.5 152.5 122.5 {name=loop_out dir=inout sim_pinnumber=14}
T {loop_out} 125 114 0 1 0.2 0.2 {}
L 4 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=rep_drain dir=inout sim_pinnumber=15}
T {rep_drain} -125 134 0 0 0.2 0.2 {}
L 4 130 -120 150 -120 {}
B 5 147.5 -122.5 152.5 -117.5 {name=pre_sink dir=inout sim_pinnumber=16}
T {pre_sink} 125 -126 0 1 0.2 0.2 {}
