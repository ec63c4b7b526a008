v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=trim3}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=trim2}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=trim1}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=trim0}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=vbias_out}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vbias_pre}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vcas}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=vcas_pre}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=vpc}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
T {ENABLE AND TRIM BUFFERS} 0 0 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 120 0 0 {name=MN_EN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 90 0 1 {name=l1 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 40 120 0 0 {name=l2 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 80 150 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {static input, small inverter} 20 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 120 0 0 {name=MP_EN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 150 0 1 {name=l5 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 380 120 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 420 90 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {twice the NMOS width} 360 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 120 0 0 {name=MN_EN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 90 0 1 {name=l9 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 720 120 0 0 {name=l10 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 760 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 120 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 120 0 0 {name=MP_EN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l13 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 1060 120 0 0 {name=l14 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 90 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 120 0 0 {name=MN_TRIM3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 90 0 1 {name=l17 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1400 120 0 0 {name=l18 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1440 150 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 120 0 0 {name=MP_TRIM3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 150 0 1 {name=l21 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1740 120 0 0 {name=l22 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 1780 90 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 380 0 0 {name=MN_TRIM2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 350 0 1 {name=l25 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 40 380 0 0 {name=l26 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 80 410 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 380 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 380 0 0 {name=MP_TRIM2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 410 0 1 {name=l29 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 380 380 0 0 {name=l30 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 420 350 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 380 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 380 0 0 {name=MN_TRIM1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 350 0 1 {name=l33 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 720 380 0 0 {name=l34 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 760 410 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 380 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 380 0 0 {name=MP_TRIM1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 410 0 1 {name=l37 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 1060 380 0 0 {name=l38 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 1100 350 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 380 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 380 0 0 {name=MN_TRIM0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 350 0 1 {name=l41 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 1400 380 0 0 {name=l42 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1440 410 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 380 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 380 0 0 {name=MP_TRIM0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 410 0 1 {name=l45 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 1740 380 0 0 {name=l46 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 1780 350 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 380 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {REFERENCE MIRROR} 0 640 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 760 0 0 {name=MREF_CAS l=0.45u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 730 0 1 {name=l49 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 40 760 0 0 {name=l50 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 790 0 1 {name=l51 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 80 760 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stacked diode, gives every leg
the reference drain voltage} 20 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 760 0 0 {name=MREF l=1u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 1 {name=l53 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 380 760 0 0 {name=l54 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 420 790 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 760 0 1 {name=l56 sig_type=std_logic lab=vss}
T {9 fingers of 11 uA, L=1u for matching} 360 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 760 0 0 {name=MFEED l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 730 0 1 {name=l57 sig_type=std_logic lab=feed_low}
C {devices/lab_pin.sym} 720 760 0 0 {name=l58 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 760 790 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 760 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4 of 9 fingers, 44 uA into the PMOS diode} 700 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 760 0 0 {name=MFEED_CAS l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l61 sig_type=std_logic lab=feed_sw}
C {devices/lab_pin.sym} 1060 760 0 0 {name=l62 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 790 0 1 {name=l63 sig_type=std_logic lab=feed_low}
C {devices/lab_pin.sym} 1100 760 0 1 {name=l64 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS} 1040 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 760 0 0 {name=MFEED_EN l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 730 0 1 {name=l65 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1400 760 0 0 {name=l66 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 1440 790 0 1 {name=l67 sig_type=std_logic lab=feed_sw}
C {devices/lab_pin.sym} 1440 760 0 1 {name=l68 sig_type=std_logic lab=vss}
T {one 2u finger per leg finger} 1380 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 760 0 0 {name=MCAS l=1u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 730 0 1 {name=l69 sig_type=std_logic lab=cas_low}
C {devices/lab_pin.sym} 1740 760 0 0 {name=l70 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1780 790 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 760 0 1 {name=l72 sig_type=std_logic lab=vss}
T {9 of 9 fingers, 98 uA into RCAS} 1720 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1020 0 0 {name=MCAS_CAS l=0.45u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 990 0 1 {name=l73 sig_type=std_logic lab=cas_sw}
C {devices/lab_pin.sym} 40 1020 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 1050 0 1 {name=l75 sig_type=std_logic lab=cas_low}
C {devices/lab_pin.sym} 80 1020 0 1 {name=l76 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS} 20 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1020 0 0 {name=MCAS_EN l=0.45u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 990 0 1 {name=l77 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 380 1020 0 0 {name=l78 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l79 sig_type=std_logic lab=cas_sw}
C {devices/lab_pin.sym} 420 1020 0 1 {name=l80 sig_type=std_logic lab=vss}
T {one 2u finger per leg finger} 360 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1020 0 0 {name=MCASPRE l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 990 0 1 {name=l81 sig_type=std_logic lab=caspre_low}
C {devices/lab_pin.sym} 720 1020 0 0 {name=l82 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 760 1050 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 1020 0 1 {name=l84 sig_type=std_logic lab=vss}
T {4 of 9 fingers, 44 uA into RCASPRE} 700 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1020 0 0 {name=MCASPRE_CAS l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 990 0 1 {name=l85 sig_type=std_logic lab=caspre_sw}
C {devices/lab_pin.sym} 1060 1020 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 1050 0 1 {name=l87 sig_type=std_logic lab=caspre_low}
C {devices/lab_pin.sym} 1100 1020 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS} 1040 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1020 0 0 {name=MCASPRE_EN l=0.45u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 990 0 1 {name=l89 sig_type=std_logic lab=vcas_pre}
C {devices/lab_pin.sym} 1400 1020 0 0 {name=l90 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 1440 1050 0 1 {name=l91 sig_type=std_logic lab=caspre_sw}
C {devices/lab_pin.sym} 1440 1020 0 1 {name=l92 sig_type=std_logic lab=vss}
T {one 2u finger per leg finger} 1380 1080 0 0 0.2 0.2 {}
T {CASCODE GATES} 0 1280 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 1400 0 0 {name=RCAS w=1e-6 l=29.45e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 1370 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 1430 0 1 {name=l94 sig_type=std_logic lab=vcas}
T {7.7 kohm, 0.75 V at 98 uA} 20 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 1400 0 0 {name=RCASPRE w=1e-6 l=65.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 1370 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 1430 0 1 {name=l96 sig_type=std_logic lab=vcas_pre}
T {17 kohm, 0.75 V at 44 uA} 360 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 740 1400 0 0 {name=CW_VCAS model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l97 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l98 sig_type=std_logic lab=vss}
T {route to the output cell} 700 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 1400 0 0 {name=CW_VCASPRE model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1080 1370 0 1 {name=l99 sig_type=std_logic lab=vcas_pre}
C {devices/lab_pin.sym} 1080 1430 0 1 {name=l100 sig_type=std_logic lab=vss}
T {route to the pre-amplifier} 1040 1460 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 1660 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1780 0 0 {name=MPDIODE l=1u w=15.8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1810 0 1 {name=l101 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 40 1780 0 0 {name=l102 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 1750 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 1780 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {Fingers are 1.3% narrower than a DAC unit.
This puts code 8 on 187.5 uA after the 2 uA
lost in the 1 Mohm reference source.} 20 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1780 0 0 {name=MPGATE_OFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1810 0 1 {name=l105 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 380 1780 0 0 {name=l106 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 420 1750 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 1780 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {mirror off with en low} 360 1840 0 0 0.2 0.2 {}
T {CURRENT DAC} 0 2040 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2160 0 0 {name=MDAC_BASE_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2190 0 1 {name=l109 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 40 2160 0 0 {name=l110 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2130 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2160 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {unit, 11 uA, L=1u for matching} 20 2220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2160 0 0 {name=MDAC_BASE_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2190 0 1 {name=l113 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 380 2160 0 0 {name=l114 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2160 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2160 0 0 {name=MDAC_BASE_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2190 0 1 {name=l117 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 720 2160 0 0 {name=l118 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 2130 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2160 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2160 0 0 {name=MDAC_BASE_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2190 0 1 {name=l121 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 1060 2160 0 0 {name=l122 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 2130 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2160 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 2160 0 0 {name=MDAC_BASE_4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2190 0 1 {name=l125 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 1400 2160 0 0 {name=l126 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1440 2130 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2160 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2160 0 0 {name=MDAC_BASE_5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2190 0 1 {name=l129 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 1740 2160 0 0 {name=l130 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1780 2130 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2160 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2420 0 0 {name=MDAC_BASE_6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2450 0 1 {name=l133 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 40 2420 0 0 {name=l134 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2390 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2420 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2420 0 0 {name=MDAC_BASE_7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2450 0 1 {name=l137 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 380 2420 0 0 {name=l138 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 2390 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2420 0 1 {name=l140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2420 0 0 {name=MDAC_BASE_8 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2450 0 1 {name=l141 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 720 2420 0 0 {name=l142 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 2390 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2420 0 1 {name=l144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2420 0 0 {name=MSW_BASE l=0.45u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2450 0 1 {name=l145 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 2420 0 0 {name=l146 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 2390 0 1 {name=l147 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 1100 2420 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {base of 9 units, opens with en low, one 2u finger per unit} 1040 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 2420 0 0 {name=MDAC_B0_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2450 0 1 {name=l149 sig_type=std_logic lab=dac_b0}
C {devices/lab_pin.sym} 1400 2420 0 0 {name=l150 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1440 2390 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2420 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2420 0 0 {name=MSW_B0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2450 0 1 {name=l153 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1740 2420 0 0 {name=l154 sig_type=std_logic lab=trim0_n}
C {devices/lab_pin.sym} 1780 2390 0 1 {name=l155 sig_type=std_logic lab=dac_b0}
C {devices/lab_pin.sym} 1780 2420 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {1 unit, one 2u finger per unit} 1720 2480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2680 0 0 {name=MDAC_B1_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2710 0 1 {name=l157 sig_type=std_logic lab=dac_b1}
C {devices/lab_pin.sym} 40 2680 0 0 {name=l158 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2650 0 1 {name=l159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2680 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2680 0 0 {name=MDAC_B1_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2710 0 1 {name=l161 sig_type=std_logic lab=dac_b1}
C {devices/lab_pin.sym} 380 2680 0 0 {name=l162 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 2650 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 2680 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2680 0 0 {name=MSW_B1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2710 0 1 {name=l165 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 720 2680 0 0 {name=l166 sig_type=std_logic lab=trim1_n}
C {devices/lab_pin.sym} 760 2650 0 1 {name=l167 sig_type=std_logic lab=dac_b1}
C {devices/lab_pin.sym} 760 2680 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {2 units, one 2u finger per unit} 700 2740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2680 0 0 {name=MDAC_B2_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2710 0 1 {name=l169 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 1060 2680 0 0 {name=l170 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 2650 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2680 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 2680 0 0 {name=MDAC_B2_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2710 0 1 {name=l173 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 1400 2680 0 0 {name=l174 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1440 2650 0 1 {name=l175 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2680 0 1 {name=l176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2680 0 0 {name=MDAC_B2_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2710 0 1 {name=l177 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 1740 2680 0 0 {name=l178 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1780 2650 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2680 0 1 {name=l180 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2940 0 0 {name=MDAC_B2_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2970 0 1 {name=l181 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 40 2940 0 0 {name=l182 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2910 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 2940 0 1 {name=l184 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2940 0 0 {name=MSW_B2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l185 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 2940 0 0 {name=l186 sig_type=std_logic lab=trim2_n}
C {devices/lab_pin.sym} 420 2910 0 1 {name=l187 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 420 2940 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {4 units, one 2u finger per unit} 360 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2940 0 0 {name=MDAC_B3_0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2970 0 1 {name=l189 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 720 2940 0 0 {name=l190 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 2910 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 2940 0 1 {name=l192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2940 0 0 {name=MDAC_B3_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2970 0 1 {name=l193 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1060 2940 0 0 {name=l194 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 2910 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 2940 0 1 {name=l196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 2940 0 0 {name=MDAC_B3_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2970 0 1 {name=l197 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1400 2940 0 0 {name=l198 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1440 2910 0 1 {name=l199 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1440 2940 0 1 {name=l200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 2940 0 0 {name=MDAC_B3_3 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2970 0 1 {name=l201 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1740 2940 0 0 {name=l202 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1780 2910 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 2940 0 1 {name=l204 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 3200 0 0 {name=MDAC_B3_4 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 3230 0 1 {name=l205 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 40 3200 0 0 {name=l206 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 3170 0 1 {name=l207 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 3200 0 1 {name=l208 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3200 0 0 {name=MDAC_B3_5 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l209 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l210 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 3200 0 1 {name=l212 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 3200 0 0 {name=MDAC_B3_6 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3230 0 1 {name=l213 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 720 3200 0 0 {name=l214 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 3170 0 1 {name=l215 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 3200 0 1 {name=l216 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3200 0 0 {name=MDAC_B3_7 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3230 0 1 {name=l217 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1060 3200 0 0 {name=l218 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 3170 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3200 0 1 {name=l220 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 3200 0 0 {name=MSW_B3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 3230 0 1 {name=l221 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1400 3200 0 0 {name=l222 sig_type=std_logic lab=trim3_n}
C {devices/lab_pin.sym} 1440 3170 0 1 {name=l223 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1440 3200 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {8 units, one 2u finger per unit} 1380 3260 0 0 0.2 0.2 {}
T {REPLICA LOOP} 0 3460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 3580 0 0 {name=M1R l=0.45u w=20u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 3550 0 1 {name=l225 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 40 3580 0 0 {name=l226 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 80 3610 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3580 0 1 {name=l228 sig_type=std_logic lab=vss}
T {1/32 of M1} 20 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 3580 0 0 {name=M2R l=0.45u w=50u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3550 0 1 {name=l229 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 380 3580 0 0 {name=l230 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 3610 0 1 {name=l231 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 420 3580 0 1 {name=l232 sig_type=std_logic lab=vss}
T {1/32 of M2, holds M1R
at the M1 drain voltage} 360 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 3580 0 0 {name=MAMP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3610 0 1 {name=l233 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 720 3580 0 0 {name=l234 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 760 3550 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 760 3580 0 1 {name=l236 sig_type=std_logic lab=vdd}
T {About 10 uA. Holds x one PMOS Vgs below vdd,
which keeps the DAC and M2R saturated
at every corner. An NMOS follower from x
leaves M2R in triode at ff.} 700 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3580 0 0 {name=MX_OFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3610 0 1 {name=l237 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1060 3580 0 0 {name=l238 sig_type=std_logic lab=en_p}
C {devices/lab_pin.sym} 1100 3550 0 1 {name=l239 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1100 3580 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {MAMP off with en low} 1040 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1420 3580 0 0 {name=CX model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1420 3550 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1420 3610 0 1 {name=l242 sig_type=std_logic lab=x}
T {2 pF dominant pole,
referred to vdd like MAMP} 1380 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 3580 0 0 {name=MLOAD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 3550 0 1 {name=l243 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1740 3580 0 0 {name=l244 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1780 3610 0 1 {name=l245 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 3580 0 1 {name=l246 sig_type=std_logic lab=vss}
T {1:4 into g} 1720 3640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 3840 0 0 {name=MSINK l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 3810 0 1 {name=l247 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 40 3840 0 0 {name=l248 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 80 3870 0 1 {name=l249 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 3840 0 1 {name=l250 sig_type=std_logic lab=vss}
T {4 fingers of MLOAD} 20 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3840 0 0 {name=MFIX l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3870 0 1 {name=l251 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 380 3840 0 0 {name=l252 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 3810 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 3840 0 1 {name=l254 sig_type=std_logic lab=vdd}
T {8 units, 88 uA. M1R can reach 1.3
times the code 15 current at start-up.} 360 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 3840 0 0 {name=MGATE l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3810 0 1 {name=l255 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 720 3840 0 0 {name=l256 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 760 3870 0 1 {name=l257 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 3840 0 1 {name=l258 sig_type=std_logic lab=vss}
T {1/4 of M1R, low impedance at g.
Outside the matching path.} 700 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 3840 0 0 {name=MG_OFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3810 0 1 {name=l259 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1060 3840 0 0 {name=l260 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 3870 0 1 {name=l261 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 3840 0 1 {name=l262 sig_type=std_logic lab=vss}
T {OUTPUT STAGE GATE} 0 4100 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 4220 0 0 {name=RFILT w=1e-6 l=77.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 4190 0 1 {name=l263 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 60 4250 0 1 {name=l264 sig_type=std_logic lab=gf}
T {20 kohm} 20 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 4220 0 0 {name=CFILT model=cap_cmim w=31e-6 l=31e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4190 0 1 {name=l265 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 400 4250 0 1 {name=l266 sig_type=std_logic lab=vss}
T {1.45 pF, 30 ns with RFILT.
Larger values push Iq settling past 1 us.} 360 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 4220 0 0 {name=MGF_OFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 4190 0 1 {name=l267 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 720 4220 0 0 {name=l268 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 760 4250 0 1 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 4220 0 1 {name=l270 sig_type=std_logic lab=vss}
T {pulls vbias_out low} 700 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1080 4220 0 0 {name=RFEED w=1e-6 l=19.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 4190 0 1 {name=l271 sig_type=std_logic lab=gf}
C {devices/lab_pin.sym} 1080 4250 0 1 {name=l272 sig_type=std_logic lab=vbias_out}
T {5 kohm, 40 times the tank} 1040 4280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1420 4220 0 0 {name=CW_VBIAS model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1420 4190 0 1 {name=l273 sig_type=std_logic lab=vbias_out}
C {devices/lab_pin.sym} 1420 4250 0 1 {name=l274 sig_type=std_logic lab=vss}
T {route to the M1 gate} 1380 4280 0 0 0.2 0.2 {}
T {COMPENSATION WELL} 0 4480 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 4600 0 0 {name=MVPC_SRC l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 4630 0 1 {name=l275 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 40 4600 0 0 {name=l276 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 4570 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4600 0 1 {name=l278 sig_type=std_logic lab=vdd}
T {44 uA, vpc reaches its level
within 0.55 us of en} 20 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 4600 0 0 {name=RVPC w=1e-6 l=155e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 4570 0 1 {name=l279 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 400 4630 0 1 {name=l280 sig_type=std_logic lab=gv}
T {40 kohm. Keeps the 2 pF MVPC gate
off the loop node, where it cost
phase margin.} 360 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 4600 0 0 {name=MVPC l=0.45u w=880u ng=88 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 4630 0 1 {name=l281 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 4600 0 0 {name=l282 sig_type=std_logic lab=gv}
C {devices/lab_pin.sym} 760 4570 0 1 {name=l283 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 760 4600 0 1 {name=l284 sig_type=std_logic lab=vpc}
T {Follower at 0.05 uA/um, so vpc sits about
one PMOS threshold above the M1 gate.
Well on the source like M3.} 700 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1080 4600 0 0 {name=CW_VPC model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 1080 4570 0 1 {name=l285 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1080 4630 0 1 {name=l286 sig_type=std_logic lab=vss}
T {route to M3} 1040 4660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 4600 0 0 {name=MVPC_SINK l=5.55u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 4570 0 1 {name=l900 sig_type=std_logic lab=gv}
C {devices/lab_pin.sym} 1380 4600 0 0 {name=l901 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1420 4630 0 1 {name=l902 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 4600 0 1 {name=l903 sig_type=std_logic lab=vss}
T {0.5 uA from the reference through RVPC drops
the follower gate 20 mV, which moves the M3 edge
to where the gate capacitance stays flat to 9 dBm} 1360 4660 0 0 0.2 0.2 {}
T {PRE-AMPLIFIER GATE} 0 4860 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 4980 0 0 {name=MPRE_SRC l=1u w=48u ng=12 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 5010 0 1 {name=l287 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 40 4980 0 0 {name=l288 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 4950 0 1 {name=l289 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 4980 0 1 {name=l290 sig_type=std_logic lab=vdd}
T {12 units, 132 uA} 20 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4980 0 0 {name=M0R l=0.45u w=3.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4950 0 1 {name=l291 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 380 4980 0 0 {name=l292 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 420 5010 0 1 {name=l293 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4980 0 1 {name=l294 sig_type=std_logic lab=vss}
T {1/120 of M0, 132 uA
sets M0 near 15 mA} 360 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 4980 0 0 {name=CPRE model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 4950 0 1 {name=l295 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 740 5010 0 1 {name=l296 sig_type=std_logic lab=vss}
T {2 pF, RF ground behind RFEEDPRE} 700 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 4980 0 0 {name=MBP_OFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 4950 0 1 {name=l297 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1060 4980 0 0 {name=l298 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 5010 0 1 {name=l299 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 4980 0 1 {name=l300 sig_type=std_logic lab=vss}
T {pulls vbias_pre low} 1040 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1420 4980 0 0 {name=RFEEDPRE w=1e-6 l=19.07e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 4950 0 1 {name=l301 sig_type=std_logic lab=bp}
C {devices/lab_pin.sym} 1420 5010 0 1 {name=l302 sig_type=std_logic lab=vbias_pre}
T {5 kohm} 1380 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1760 4980 0 0 {name=CW_VBIASPRE model=cparasitic C=30f spiceprefix=X}
C {devices/lab_pin.sym} 1760 4950 0 1 {name=l303 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 1760 5010 0 1 {name=l304 sig_type=std_logic lab=vss}
T {route to the M0 gate} 1720 5040 0 0 0.2 0.2 {}
