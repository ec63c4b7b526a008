v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=gate}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=comp}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=drain}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=source}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vcas}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=vpc}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=rep_gate}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=rep_drain}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M1 l=0.45u w=640u ng=128 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {128 x 5 um, 7 mA idle after trim sits low in density so the stage expands before it compresses, 12 dBm P1dB at 3.0 V} 40 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 0 0 0 {name=M2 l=0.45u w=1600u ng=320 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=drain}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=vcas_g}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {2.5 times M1, keeps M1 out of triode at the current peak} 460 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 0 0 0 {name=M3 l=0.45u w=930u ng=186 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=vpc}
T {compensation, inverts on the low half of the swing as M1 Cgs falls} 880 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 0 0 0 {name=CCAS model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l13 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l14 sig_type=std_logic lab=vss}
T {cascode gate decoupling, 9.6 pF, keeps the M2 gate an RF ground} 1300 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 260 0 0 {name=CPC model=cap_cmim w=80e-6 l=80e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l15 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 0 290 0 1 {name=l16 sig_type=std_logic lab=vss}
T {vpc decoupling, 9.6 pF} 40 305 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1260 260 0 0 {name=RG2 w=2e-6 l=7e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
T {30 ohm between CCAS and the M2 gates damps the drain-to-mid coupling of the fingers, which gave the drain a negative conductance from 2.5 to 10 GHz; costs 0.16 dB of gain} 1300 305 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l17 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 1260 290 0 1 {name=l18 sig_type=std_logic lab=vcas_g}
T {REPLICA} 0 500 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 620 0 0 {name=M1R l=0.45u w=15u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 1 {name=l19 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} -20 620 0 0 {name=l20 sig_type=std_logic lab=rep_g}
C {devices/lab_pin.sym} 20 650 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 620 0 1 {name=l22 sig_type=std_logic lab=vss}
T {3 fingers of M1 inside its array, 1/42.7 of it, on a vss strap of its own away from the RF on the source bar} 40 665 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 620 0 0 {name=M2R l=0.45u w=40u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 1 {name=l23 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 400 620 0 0 {name=l24 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 440 650 0 1 {name=l25 sig_type=std_logic lab=rep_mid}
C {devices/lab_pin.sym} 440 620 0 1 {name=l26 sig_type=std_logic lab=vss}
T {8 fingers of M2, holds M1R at the Vds of M1; gate on vcas before RG2, where the drain swing does not reach} 460 665 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 840 620 0 0 {name=RREP w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 840 590 0 1 {name=l27 sig_type=std_logic lab=rep_gate}
C {devices/lab_pin.sym} 840 650 0 1 {name=l28 sig_type=std_logic lab=rep_g}
C {sg13g2_pr/cap_cmim.sym} 1260 620 0 0 {name=CREP model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 590 0 1 {name=l29 sig_type=std_logic lab=rep_g}
C {devices/lab_pin.sym} 1260 650 0 1 {name=l30 sig_type=std_logic lab=vss}
T {1 kohm and 1 pF, 160 MHz, keeps the gate feed ripple off the replica} 880 665 0 0 0.2 0.2 {}
