v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=gate_l}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=source}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vbias}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vcas}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=sink}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CIN model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=gate_l}
T {input DC block, 2.4 pF, its reactance is tuned out by Lg} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 0 0 0 {name=RFEED w=0.5e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sig_type=std_logic lab=vbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 sig_type=std_logic lab=gate_l}
T {gate feed, about 3.2 k, 60 times the 50 ohm source, 12 ns into the gate node} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=CEX model=cap_cmim w=15e-6 l=15e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 sig_type=std_logic lab=gate_l}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 sig_type=std_logic lab=source}
T {adds 0.34 pF to Cgs so the input Q stays near 2 and Lg stays small} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1260 0 0 0 {name=M0 l=0.45u w=400u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l8 sig_type=std_logic lab=gate_l}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l9 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l10 sig_type=std_logic lab=vss}
T {80 x 5 um, about 22 mA class A (55 uA/um), gm for the gain at ss_hot} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 260 0 0 {name=M0C l=0.45u w=800u ng=160 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} -20 260 0 0 {name=l12 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 290 0 1 {name=l13 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 20 260 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cascode twice as wide as M0, low Vgs leaves M0 its Vds at ss_hot} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 260 0 0 {name=RT w=1.5e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l15 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 420 290 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {tank loading, sets R_T near 150 ohm with the Q of Ld} 460 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 840 260 0 0 {name=CCAS model=cap_cmim w=60e-6 l=60e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 230 0 1 {name=l17 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 840 290 0 1 {name=l18 sig_type=std_logic lab=vss}
T {cascode gate decoupling, 5.4 pF} 880 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1260 260 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l20 sig_type=std_logic lab=vss}
T {wire load, drain to interstage} 1300 305 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 520 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 0 490 0 1 {name=l21 sig_type=std_logic lab=gate_l}
C {devices/lab_pin.sym} 0 550 0 1 {name=l22 sig_type=std_logic lab=vss}
T {wire load, gate route} 40 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 420 520 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 420 490 0 1 {name=l40 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 550 0 1 {name=l41 sig_type=std_logic lab=vss}
T {wire load, cascode mid node} 460 565 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 520 0 0 {name=RSINK w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 490 0 1 {name=l41 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 840 550 0 1 {name=l42 sig_type=std_logic lab=sink}
T {20 kohm, keeps the cascode mid node's RF off the sink wire to the bias cell} 880 565 0 0 0.2 0.2 {}
