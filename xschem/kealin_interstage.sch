v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=b}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=b}
T {3.75 pF, 1.15 times the gate node's capacitance, so the interstage divides the swing and tunes with Ld} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 0 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=vss}
T {wire load, route to the M1 gate strap} 460 45 0 0 0.2 0.2 {}
