v {xschem version=3.4.7 file_version=1.2}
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
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=loop_out}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=rep_drain}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=pre_sink}
T {PIN DIVIDERS} 0 7000 0 0 0.5 0.5 {}
C {sg13g2_pr/rhigh.sym} 60 7120 0 0 {name=REN_TOP w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 7090 0 1 {name=l401 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 60 7150 0 1 {name=l402 sig_type=std_logic lab=en_d}
T {40 kohm, en_d at 3/4 of the pin} 20 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 7120 0 0 {name=REN_BOT w=0.5e-6 l=40.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 7090 0 1 {name=l403 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 400 7150 0 1 {name=l404 sig_type=std_logic lab=vss}
T {120 kohm} 360 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 740 7120 0 0 {name=RT3 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 7090 0 1 {name=l405 sig_type=std_logic lab=trim3}
C {devices/lab_pin.sym} 740 7150 0 1 {name=l406 sig_type=std_logic lab=trim3_s}
T {40 kohm in series, no static current} 700 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 7120 0 0 {name=MTP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 7090 0 1 {name=l407 sig_type=std_logic lab=trim3_s}
C {devices/lab_pin.sym} 1060 7120 0 0 {name=l408 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 7150 0 1 {name=l409 sig_type=std_logic lab=trim3_d}
C {devices/lab_pin.sym} 1100 7120 0 1 {name=l410 sig_type=std_logic lab=vss}
T {passes the pin level up to iref less a Vth} 1040 7180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1420 7120 0 0 {name=RT2 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1420 7090 0 1 {name=l411 sig_type=std_logic lab=trim2}
C {devices/lab_pin.sym} 1420 7150 0 1 {name=l412 sig_type=std_logic lab=trim2_s}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 7120 0 0 {name=MTP2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 7090 0 1 {name=l413 sig_type=std_logic lab=trim2_s}
C {devices/lab_pin.sym} 1740 7120 0 0 {name=l414 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1780 7150 0 1 {name=l415 sig_type=std_logic lab=trim2_d}
C {devices/lab_pin.sym} 1780 7120 0 1 {name=l416 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 60 7380 0 0 {name=RT1 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 7350 0 1 {name=l417 sig_type=std_logic lab=trim1}
C {devices/lab_pin.sym} 60 7410 0 1 {name=l418 sig_type=std_logic lab=trim1_s}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 7380 0 0 {name=MTP1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 7350 0 1 {name=l419 sig_type=std_logic lab=trim1_s}
C {devices/lab_pin.sym} 380 7380 0 0 {name=l420 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 7410 0 1 {name=l421 sig_type=std_logic lab=trim1_d}
C {devices/lab_pin.sym} 420 7380 0 1 {name=l422 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 740 7380 0 0 {name=RT0 w=0.5e-6 l=13.4e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 740 7350 0 1 {name=l423 sig_type=std_logic lab=trim0}
C {devices/lab_pin.sym} 740 7410 0 1 {name=l424 sig_type=std_logic lab=trim0_s}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 7380 0 0 {name=MTP0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 7350 0 1 {name=l425 sig_type=std_logic lab=trim0_s}
C {devices/lab_pin.sym} 1060 7380 0 0 {name=l426 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 7410 0 1 {name=l427 sig_type=std_logic lab=trim0_d}
C {devices/lab_pin.sym} 1100 7380 0 1 {name=l428 sig_type=std_logic lab=vss}
T {ENABLE AND TRIM LOGIC} 0 7560 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 7640 0 0 {name=MFOOT l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 7610 0 1 {name=l429 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 40 7640 0 0 {name=l430 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 80 7670 0 1 {name=l431 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 7640 0 1 {name=l432 sig_type=std_logic lab=vss}
T {shared foot of the switch gate pull-downs} 20 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 7640 0 0 {name=RPU_BASE w=0.5e-6 l=50.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 7610 0 1 {name=l433 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 7670 0 1 {name=l434 sig_type=std_logic lab=en_sw}
T {150 kohm pull-up} 360 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 7640 0 0 {name=MPC_BASE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 7610 0 1 {name=l435 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 720 7640 0 0 {name=l436 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 760 7670 0 1 {name=l437 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 760 7640 0 1 {name=l438 sig_type=std_logic lab=vss}
T {cascode on iref keeps the foot below vdd} 700 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 7640 0 0 {name=RPU3 w=0.5e-6 l=50.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 7610 0 1 {name=l439 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 7670 0 1 {name=l440 sig_type=std_logic lab=trim3_g}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 7640 0 0 {name=MPC3 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 7610 0 1 {name=l441 sig_type=std_logic lab=trim3_g}
C {devices/lab_pin.sym} 1400 7640 0 0 {name=l442 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1440 7670 0 1 {name=l443 sig_type=std_logic lab=trim3_m}
C {devices/lab_pin.sym} 1440 7640 0 1 {name=l444 sig_type=std_logic lab=vss}
T {2 um long, so a gate falls closer to the rate its 150 kohm pull-up lifts the next, which cuts the overshoot of a carry; at 4 um the gate stays above half the supply at ff_hot} 1380 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 7640 0 0 {name=MPD3 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 7610 0 1 {name=l445 sig_type=std_logic lab=trim3_m}
C {devices/lab_pin.sym} 1740 7640 0 0 {name=l446 sig_type=std_logic lab=trim3_d}
C {devices/lab_pin.sym} 1780 7670 0 1 {name=l447 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1780 7640 0 1 {name=l448 sig_type=std_logic lab=vss}
T {4 um for the clamped gate drive} 1720 7700 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 60 7900 0 0 {name=RPU2 w=0.5e-6 l=50.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 7870 0 1 {name=l449 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 7930 0 1 {name=l450 sig_type=std_logic lab=trim2_g}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 7900 0 0 {name=MPC2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 7870 0 1 {name=l451 sig_type=std_logic lab=trim2_g}
C {devices/lab_pin.sym} 380 7900 0 0 {name=l452 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 7930 0 1 {name=l453 sig_type=std_logic lab=trim2_m}
C {devices/lab_pin.sym} 420 7900 0 1 {name=l454 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 7900 0 0 {name=MPD2 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 7870 0 1 {name=l455 sig_type=std_logic lab=trim2_m}
C {devices/lab_pin.sym} 720 7900 0 0 {name=l456 sig_type=std_logic lab=trim2_d}
C {devices/lab_pin.sym} 760 7930 0 1 {name=l457 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 760 7900 0 1 {name=l458 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 1080 7900 0 0 {name=RPU1 w=0.5e-6 l=50.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1080 7870 0 1 {name=l459 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1080 7930 0 1 {name=l460 sig_type=std_logic lab=trim1_g}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 7900 0 0 {name=MPC1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 7870 0 1 {name=l461 sig_type=std_logic lab=trim1_g}
C {devices/lab_pin.sym} 1400 7900 0 0 {name=l462 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1440 7930 0 1 {name=l463 sig_type=std_logic lab=trim1_m}
C {devices/lab_pin.sym} 1440 7900 0 1 {name=l464 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 7900 0 0 {name=MPD1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 7870 0 1 {name=l465 sig_type=std_logic lab=trim1_m}
C {devices/lab_pin.sym} 1740 7900 0 0 {name=l466 sig_type=std_logic lab=trim1_d}
C {devices/lab_pin.sym} 1780 7930 0 1 {name=l467 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 1780 7900 0 1 {name=l468 sig_type=std_logic lab=vss}
C {sg13g2_pr/rhigh.sym} 60 8160 0 0 {name=RPU0 w=0.5e-6 l=50.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 8130 0 1 {name=l469 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 8190 0 1 {name=l470 sig_type=std_logic lab=trim0_g}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 8160 0 0 {name=MPC0 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 8130 0 1 {name=l471 sig_type=std_logic lab=trim0_g}
C {devices/lab_pin.sym} 380 8160 0 0 {name=l472 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 420 8190 0 1 {name=l473 sig_type=std_logic lab=trim0_m}
C {devices/lab_pin.sym} 420 8160 0 1 {name=l474 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 8160 0 0 {name=MPD0 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 8130 0 1 {name=l475 sig_type=std_logic lab=trim0_m}
C {devices/lab_pin.sym} 720 8160 0 0 {name=l476 sig_type=std_logic lab=trim0_d}
C {devices/lab_pin.sym} 760 8190 0 1 {name=l477 sig_type=std_logic lab=foot}
C {devices/lab_pin.sym} 760 8160 0 1 {name=l478 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 8420 0 0 {name=MNCS l=40u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 8390 0 1 {name=l479 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 8420 0 0 {name=l480 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 80 8450 0 1 {name=l481 sig_type=std_logic lab=en_n_mid}
C {devices/lab_pin.sym} 80 8420 0 1 {name=l482 sig_type=std_logic lab=vdd}
T {about 1.5 uA with en low, gate on the reference} 20 8480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 8420 0 0 {name=MNCAS l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 8390 0 1 {name=l483 sig_type=std_logic lab=en_n_mid}
C {devices/lab_pin.sym} 380 8420 0 0 {name=l484 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 420 8450 0 1 {name=l485 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 420 8420 0 1 {name=l486 sig_type=std_logic lab=vdd}
T {keeps MNCS off the rail} 360 8480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 8420 0 0 {name=MNDIODE l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 8390 0 1 {name=l487 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 720 8420 0 0 {name=l488 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 760 8450 0 1 {name=l489 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 8420 0 1 {name=l490 sig_type=std_logic lab=vss}
T {holds en_n near 1 V with en low} 700 8480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 8420 0 0 {name=MNPD l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 8390 0 1 {name=l491 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1060 8420 0 0 {name=l492 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 1100 8450 0 1 {name=l493 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 8420 0 1 {name=l494 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 8420 0 0 {name=MPGDIODE l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 8390 0 1 {name=l495 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 8420 0 0 {name=l496 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 1440 8450 0 1 {name=l497 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 1440 8420 0 1 {name=l498 sig_type=std_logic lab=vdd}
T {sets the PMOS off switches with en low} 1380 8480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 8420 0 0 {name=MPGC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 8390 0 1 {name=l499 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 1740 8420 0 0 {name=l500 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1780 8450 0 1 {name=l501 sig_type=std_logic lab=pg_mid}
C {devices/lab_pin.sym} 1780 8420 0 1 {name=l502 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 8680 0 0 {name=MPGX l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 8650 0 1 {name=l503 sig_type=std_logic lab=pg_mid}
C {devices/lab_pin.sym} 40 8680 0 0 {name=l504 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 80 8710 0 1 {name=l505 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 80 8680 0 1 {name=l506 sig_type=std_logic lab=vss}
T {mirrors MNDIODE} 20 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 8680 0 0 {name=MPRE_SINK l=10u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 8650 0 1 {name=l507 sig_type=std_logic lab=pre_sink}
C {devices/lab_pin.sym} 380 8680 0 0 {name=l508 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 420 8710 0 1 {name=l509 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 8680 0 1 {name=l510 sig_type=std_logic lab=vss}
T {with en low, pulls the pre-amplifier cascode mid node below vdd so RF at the M0 gate stays inside the rule} 360 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 8680 0 0 {name=CKICK model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 8650 0 1 {name=l511 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 740 8710 0 1 {name=l512 sig_type=std_logic lab=en_n}
T {75 fF, the rising en_sw lifts en_n at once, because MNCS alone takes 300 ns} 700 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 8680 0 0 {name=MN_OFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 8650 0 1 {name=l513 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1060 8680 0 0 {name=l514 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 8710 0 1 {name=l515 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 8680 0 1 {name=l516 sig_type=std_logic lab=vss}
T {holds the loop amplifier load low with en low} 1040 8740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 8680 0 0 {name=MVPC_OFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 8650 0 1 {name=l517 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1400 8680 0 0 {name=l518 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1440 8710 0 1 {name=l519 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 8680 0 1 {name=l520 sig_type=std_logic lab=vss}
T {takes vpc to vss with en low} 1380 8740 0 0 0.2 0.2 {}
T {REFERENCE MIRROR} 0 1360 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1480 0 0 {name=MREF_CAS l=0.45u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1450 0 1 {name=l73 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 40 1480 0 0 {name=l74 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 1510 0 1 {name=l75 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 80 1480 0 1 {name=l76 sig_type=std_logic lab=vss}
T {stacked diode, gives every leg its cascode bias} 20 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1480 0 0 {name=MREF l=1u w=18u ng=9 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l77 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 380 1480 0 0 {name=l78 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l80 sig_type=std_logic lab=vss}
T {9 fingers of 2u, 11 uA each, L=1u for matching} 360 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1480 0 0 {name=MFEED l=1u w=14u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1450 0 1 {name=l81 sig_type=std_logic lab=feed_low}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l82 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 760 1510 0 1 {name=l83 sig_type=std_logic lab=feed_sw}
C {devices/lab_pin.sym} 760 1480 0 1 {name=l84 sig_type=std_logic lab=vss}
T {7 fingers, 78 uA into the PMOS diode} 700 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1480 0 0 {name=MFEED_CAS l=0.45u w=14u ng=7 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1450 0 1 {name=l85 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1060 1480 0 0 {name=l86 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 1510 0 1 {name=l87 sig_type=std_logic lab=feed_low}
C {devices/lab_pin.sym} 1100 1480 0 1 {name=l88 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS} 1040 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1480 0 0 {name=MFEED_EN l=0.45u w=22u ng=11 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1450 0 1 {name=l89 sig_type=std_logic lab=feed_sw}
C {devices/lab_pin.sym} 1400 1480 0 0 {name=l90 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 1440 1510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1480 0 1 {name=l92 sig_type=std_logic lab=vss}
T {opens the leg with en low, at the foot so its drain never sees vdd} 1380 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 1480 0 0 {name=MCAS l=1u w=90u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1450 0 1 {name=l93 sig_type=std_logic lab=cas_low}
C {devices/lab_pin.sym} 1740 1480 0 0 {name=l94 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1780 1510 0 1 {name=l95 sig_type=std_logic lab=cas_sw}
C {devices/lab_pin.sym} 1780 1480 0 1 {name=l96 sig_type=std_logic lab=vss}
T {45 fingers, 500 uA into RCAS} 1720 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1740 0 0 {name=MCAS_CAS l=0.45u w=90u ng=45 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 1710 0 1 {name=l97 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 40 1740 0 0 {name=l98 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 80 1770 0 1 {name=l99 sig_type=std_logic lab=cas_low}
C {devices/lab_pin.sym} 80 1740 0 1 {name=l100 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS, shields the switch from RF on vcas} 20 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1740 0 0 {name=MCAS_EN l=0.45u w=136u ng=68 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1710 0 1 {name=l101 sig_type=std_logic lab=cas_sw}
C {devices/lab_pin.sym} 380 1740 0 0 {name=l102 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 1740 0 1 {name=l104 sig_type=std_logic lab=vss}
T {at the foot of the leg, about 7 mV} 360 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 1740 0 0 {name=MCASPRE l=1u w=54u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 1710 0 1 {name=l105 sig_type=std_logic lab=caspre_low}
C {devices/lab_pin.sym} 720 1740 0 0 {name=l106 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 760 1770 0 1 {name=l107 sig_type=std_logic lab=caspre_sw}
C {devices/lab_pin.sym} 760 1740 0 1 {name=l108 sig_type=std_logic lab=vss}
T {27 fingers, 300 uA into RCASPRE} 700 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 1740 0 0 {name=MCASPRE_CAS l=0.45u w=54u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 1710 0 1 {name=l109 sig_type=std_logic lab=vcas_pre}
C {devices/lab_pin.sym} 1060 1740 0 0 {name=l110 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 1770 0 1 {name=l111 sig_type=std_logic lab=caspre_low}
C {devices/lab_pin.sym} 1100 1740 0 1 {name=l112 sig_type=std_logic lab=vss}
T {fingers as MREF_CAS} 1040 1800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 1740 0 0 {name=MCASPRE_EN l=0.45u w=82u ng=41 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 1710 0 1 {name=l113 sig_type=std_logic lab=caspre_sw}
C {devices/lab_pin.sym} 1400 1740 0 0 {name=l114 sig_type=std_logic lab=en_d}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 1740 0 1 {name=l116 sig_type=std_logic lab=vss}
T {CASCODE GATES} 0 2200 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 2320 0 0 {name=RCAS w=2e-6 l=7.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 2290 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 2350 0 1 {name=l118 sig_type=std_logic lab=vcas}
T {1 kohm, 0.5 V at 500 uA, 10 ns into CCAS} 20 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 2320 0 0 {name=RCASPRE w=1e-6 l=3.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 2290 0 1 {name=l119 sig_type=std_logic lab=caspre_top}
C {devices/lab_pin.sym} 400 2350 0 1 {name=l120 sig_type=std_logic lab=vcas_pre}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 2320 0 0 {name=MCASPRE_TOP l=0.45u w=160u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 2290 0 1 {name=l601 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 2320 0 0 {name=l602 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 2350 0 1 {name=l603 sig_type=std_logic lab=caspre_top}
C {devices/lab_pin.sym} 760 2320 0 1 {name=l604 sig_type=std_logic lab=vdd}
T {30 mV at 300 uA, opens RCASPRE when pgate rises with en low} 700 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 2320 0 0 {name=MCPH l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 2290 0 1 {name=l605 sig_type=std_logic lab=vcas_pre}
C {devices/lab_pin.sym} 1060 2320 0 0 {name=l606 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1100 2350 0 1 {name=l607 sig_type=std_logic lab=cph}
C {devices/lab_pin.sym} 1100 2320 0 1 {name=l608 sig_type=std_logic lab=vdd}
T {with en low, follows iref, so vcas_pre rests one PMOS Vgs above it and M0 and M0C share the supply with RF at the M0 gate} 1040 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 2320 0 0 {name=MCPH_CAS l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 2290 0 1 {name=l609 sig_type=std_logic lab=cph}
C {devices/lab_pin.sym} 1400 2320 0 0 {name=l610 sig_type=std_logic lab=iref}
C {devices/lab_pin.sym} 1440 2350 0 1 {name=l611 sig_type=std_logic lab=cph_mid}
C {devices/lab_pin.sym} 1440 2320 0 1 {name=l612 sig_type=std_logic lab=vss}
T {keeps MCPH_EN off the rail with en high} 1380 2380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 2320 0 0 {name=MCPH_EN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 2290 0 1 {name=l613 sig_type=std_logic lab=cph_mid}
C {devices/lab_pin.sym} 1740 2320 0 0 {name=l614 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1780 2350 0 1 {name=l615 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 2320 0 1 {name=l616 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2440 2320 0 0 {name=MCPH_SRC l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2460 2290 0 1 {name=l621 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 2320 0 0 {name=l622 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 2460 2350 0 1 {name=l623 sig_type=std_logic lab=vcas_pre}
C {devices/lab_pin.sym} 2460 2320 0 1 {name=l624 sig_type=std_logic lab=vdd}
T {about 1 uA through MCPH with en low, so vcas_pre settles within the off-state window} 2400 2380 0 0 0.2 0.2 {}
T {1 kohm, 0.35 V at 300 uA with MCASPRE_TOP, M0 keeps its Vds at ss_hot} 360 2380 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 2780 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 2900 0 0 {name=MPDIODE l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 2870 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 2900 0 0 {name=l126 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2930 0 1 {name=l127 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 2900 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {8 DAC units, 9.7 uA each} 20 2960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 2900 0 0 {name=MPGATE_OFF l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l130 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 420 2930 0 1 {name=l131 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 420 2900 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {mirror off with en low} 360 2960 0 0 0.2 0.2 {}
T {CURRENT DAC} 0 3360 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 3480 0 0 {name=MDAC_BASE l=1u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 3450 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 3480 0 0 {name=l134 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 3510 0 1 {name=l135 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 80 3480 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {9 units of 4u, 87 uA, L=1u for matching} 20 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3480 0 0 {name=MSW_BASE l=0.45u w=18u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3450 0 1 {name=l137 sig_type=std_logic lab=dac_base}
C {devices/lab_pin.sym} 380 3480 0 0 {name=l138 sig_type=std_logic lab=en_sw}
C {devices/lab_pin.sym} 420 3510 0 1 {name=l139 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 420 3480 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {opens with en low, one 2u finger per unit} 360 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 3480 0 0 {name=MDAC_B0 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3450 0 1 {name=l141 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 3480 0 0 {name=l142 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 3510 0 1 {name=l143 sig_type=std_logic lab=dac_b0}
C {devices/lab_pin.sym} 760 3480 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {1 unit, 10 uA} 700 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3480 0 0 {name=MSW_B0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3450 0 1 {name=l145 sig_type=std_logic lab=dac_b0}
C {devices/lab_pin.sym} 1060 3480 0 0 {name=l146 sig_type=std_logic lab=trim0_g}
C {devices/lab_pin.sym} 1100 3510 0 1 {name=l147 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 1100 3480 0 1 {name=l148 sig_type=std_logic lab=vdd}
T {one 2u finger per unit} 1040 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 3480 0 0 {name=MDAC_B1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 3450 0 1 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 3480 0 0 {name=l150 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1440 3510 0 1 {name=l151 sig_type=std_logic lab=dac_b1}
C {devices/lab_pin.sym} 1440 3480 0 1 {name=l152 sig_type=std_logic lab=vdd}
T {2 units, 19 uA} 1380 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 3480 0 0 {name=MSW_B1 l=0.45u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 3450 0 1 {name=l153 sig_type=std_logic lab=dac_b1}
C {devices/lab_pin.sym} 1740 3480 0 0 {name=l154 sig_type=std_logic lab=trim1_g}
C {devices/lab_pin.sym} 1780 3510 0 1 {name=l155 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 1780 3480 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {one 2u finger per unit} 1720 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 3740 0 0 {name=MDAC_B2 l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 3710 0 1 {name=l157 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 3740 0 0 {name=l158 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 3770 0 1 {name=l159 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 80 3740 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {4 units, 39 uA} 20 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 3740 0 0 {name=MSW_B2 l=0.45u w=8u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3710 0 1 {name=l161 sig_type=std_logic lab=dac_b2}
C {devices/lab_pin.sym} 380 3740 0 0 {name=l162 sig_type=std_logic lab=trim2_g}
C {devices/lab_pin.sym} 420 3770 0 1 {name=l163 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 420 3740 0 1 {name=l164 sig_type=std_logic lab=vdd}
T {one 2u finger per unit} 360 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 3740 0 0 {name=MDAC_B3 l=1u w=32u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 3710 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 3740 0 0 {name=l166 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 760 3770 0 1 {name=l167 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 760 3740 0 1 {name=l168 sig_type=std_logic lab=vdd}
T {8 units, 78 uA} 700 3800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 3740 0 0 {name=MSW_B3 l=0.45u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 3710 0 1 {name=l169 sig_type=std_logic lab=dac_b3}
C {devices/lab_pin.sym} 1060 3740 0 0 {name=l170 sig_type=std_logic lab=trim3_g}
C {devices/lab_pin.sym} 1100 3770 0 1 {name=l171 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 1100 3740 0 1 {name=l172 sig_type=std_logic lab=vdd}
T {one 2u finger per unit} 1040 3800 0 0 0.2 0.2 {}
T {REPLICA LOOP} 0 4200 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 4320 0 0 {name=MAMP l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 4290 0 1 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1400 4320 0 0 {name=l186 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 1440 4350 0 1 {name=l187 sig_type=std_logic lab=amp_mid}
C {devices/lab_pin.sym} 1440 4320 0 1 {name=l188 sig_type=std_logic lab=vdd}
T {holds rep_drain one PMOS Vgs below vdd} 1380 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4320 0 0 {name=MX_OFF l=0.45u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 4290 0 1 {name=l189 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1740 4320 0 0 {name=l190 sig_type=std_logic lab=en_pg}
C {devices/lab_pin.sym} 1780 4350 0 1 {name=l191 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 1780 4320 0 1 {name=l192 sig_type=std_logic lab=vdd}
T {MAMP off with en low} 1720 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 4580 0 0 {name=CX model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 4550 0 1 {name=l193 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 60 4610 0 1 {name=l194 sig_type=std_logic lab=rep_zero}
T {dominant pole, 2.5 pF} 20 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 4580 0 0 {name=MLOAD l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 4550 0 1 {name=l195 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 380 4580 0 0 {name=l196 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 420 4610 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 4580 0 1 {name=l198 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 4580 0 0 {name=MSINK l=1u w=8u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 760 4550 0 1 {name=l199 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 720 4580 0 0 {name=l200 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 760 4610 0 1 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 4580 0 1 {name=l202 sig_type=std_logic lab=vss}
T {4 fingers of MLOAD, 1:4 into loop_out} 700 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 4580 0 0 {name=MFIX l=1u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 4550 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 4580 0 0 {name=l204 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 1100 4610 0 1 {name=l205 sig_type=std_logic lab=fix_mid}
C {devices/lab_pin.sym} 1100 4580 0 1 {name=l206 sig_type=std_logic lab=vdd}
T {16 units, 155 uA, covers MGATE at code 15} 1040 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 4580 0 0 {name=MGATE l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 4550 0 1 {name=l207 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1400 4580 0 0 {name=l208 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1440 4610 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1440 4580 0 1 {name=l210 sig_type=std_logic lab=vss}
T {two thirds of M1R, low impedance at loop_out} 1380 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 4580 0 0 {name=MG_OFF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 4550 0 1 {name=l211 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1740 4580 0 0 {name=l212 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1780 4610 0 1 {name=l213 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1780 4580 0 1 {name=l214 sig_type=std_logic lab=vss}
T {pulls the gate feed low with en low} 1720 4640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 4840 0 0 {name=CG model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 4810 0 1 {name=l215 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 60 4870 0 1 {name=l216 sig_type=std_logic lab=vss}
T {RF ground behind RFEED} 20 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 4840 0 0 {name=RZ w=1e-6 l=12e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 4810 0 1 {name=l537 sig_type=std_logic lab=rep_drain}
C {devices/lab_pin.sym} 400 4870 0 1 {name=l538 sig_type=std_logic lab=rep_zero}
T {3 kohm, zero near 20 MHz against the loop_out pole} 360 4900 0 0 0.2 0.2 {}
T {OUTPUT STAGE GATE} 0 5300 0 0 0.5 0.5 {}
C {sg13g2_pr/rppd.sym} 60 5420 0 0 {name=RFEED w=1e-6 l=5.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 5390 0 1 {name=l219 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 60 5450 0 1 {name=l220 sig_type=std_logic lab=vbias_out}
T {1.5 kohm, 10 ns into the 7 pF gate node} 20 5480 0 0 0.2 0.2 {}
T {COMPENSATION WELL} 0 5880 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 6000 0 0 {name=MVPC_SRC l=1u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 5970 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 6000 0 0 {name=l224 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 6030 0 1 {name=l225 sig_type=std_logic lab=vpc_mid}
C {devices/lab_pin.sym} 80 6000 0 1 {name=l226 sig_type=std_logic lab=vdd}
T {9 units, 87 uA} 20 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 6000 0 0 {name=RVPC w=1e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 5970 0 1 {name=l227 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 400 6030 0 1 {name=l228 sig_type=std_logic lab=gv}
T {10 kohm, drops the follower gate below the M1 bias} 360 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 6000 0 0 {name=MVPC l=0.45u w=880u ng=176 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 5970 0 1 {name=l229 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 720 6000 0 0 {name=l230 sig_type=std_logic lab=gv}
C {devices/lab_pin.sym} 760 6030 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 760 6000 0 1 {name=l232 sig_type=std_logic lab=vpc}
T {fingers of M3, near its inversion edge} 700 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 6000 0 0 {name=MVPC_SINK l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 5970 0 1 {name=l233 sig_type=std_logic lab=gv}
C {devices/lab_pin.sym} 1060 6000 0 0 {name=l234 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1100 6030 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 6000 0 1 {name=l236 sig_type=std_logic lab=vss}
T {few uA through RVPC} 1040 6060 0 0 0.2 0.2 {}
T {PRE-AMPLIFIER GATE} 0 6460 0 0 0.5 0.5 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 6580 0 0 {name=MPRE_SRC l=1u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 80 6550 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 40 6580 0 0 {name=l242 sig_type=std_logic lab=pgate}
C {devices/lab_pin.sym} 80 6610 0 1 {name=l243 sig_type=std_logic lab=pre_mid_src}
C {devices/lab_pin.sym} 80 6580 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {28 units, 272 uA, 22 mA in M0 for gain at ss_hot} 20 6640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 6580 0 0 {name=M0R l=0.45u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 6550 0 1 {name=l245 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 380 6580 0 0 {name=l246 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 420 6610 0 1 {name=l247 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 6580 0 1 {name=l248 sig_type=std_logic lab=vss}
T {one finger of M0, 1/80 of it} 360 6640 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 740 6580 0 0 {name=CPRE model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 6550 0 1 {name=l249 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 740 6610 0 1 {name=l250 sig_type=std_logic lab=vss}
T {2 pF, RF ground at the diode} 700 6640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 6580 0 0 {name=MBP_OFF l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 6550 0 1 {name=l251 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 1060 6580 0 0 {name=l252 sig_type=std_logic lab=en_n}
C {devices/lab_pin.sym} 1100 6610 0 1 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 6580 0 1 {name=l254 sig_type=std_logic lab=vss}
T {pulls vbias_pre low} 1040 6640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 4840 0 0 {name=MFIX_CAS l=0.45u w=64u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 4810 0 1 {name=l521 sig_type=std_logic lab=fix_mid}
C {devices/lab_pin.sym} 1400 4840 0 0 {name=l522 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1440 4870 0 1 {name=l523 sig_type=std_logic lab=loop_out}
C {devices/lab_pin.sym} 1440 4840 0 1 {name=l524 sig_type=std_logic lab=vdd}
T {cascode on ref_mid, takes vdd off MFIX with en low} 1380 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 4840 0 0 {name=MAMP_CAS l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 4810 0 1 {name=l525 sig_type=std_logic lab=amp_mid}
C {devices/lab_pin.sym} 1740 4840 0 0 {name=l526 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1780 4870 0 1 {name=l527 sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 1780 4840 0 1 {name=l528 sig_type=std_logic lab=vdd}
T {cascode on ref_mid} 1720 4900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 6000 0 0 {name=MVPC_SRC_CAS l=0.45u w=36u ng=9 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 5970 0 1 {name=l529 sig_type=std_logic lab=vpc_mid}
C {devices/lab_pin.sym} 1400 6000 0 0 {name=l530 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1440 6030 0 1 {name=l531 sig_type=std_logic lab=vpc}
C {devices/lab_pin.sym} 1440 6000 0 1 {name=l532 sig_type=std_logic lab=vdd}
T {cascode on ref_mid} 1380 6060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 6580 0 0 {name=MPRE_SRC_CAS l=0.45u w=112u ng=28 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1440 6550 0 1 {name=l533 sig_type=std_logic lab=pre_mid_src}
C {devices/lab_pin.sym} 1400 6580 0 0 {name=l534 sig_type=std_logic lab=ref_mid}
C {devices/lab_pin.sym} 1440 6610 0 1 {name=l535 sig_type=std_logic lab=vbias_pre}
C {devices/lab_pin.sym} 1440 6580 0 1 {name=l536 sig_type=std_logic lab=vdd}
T {cascode on ref_mid} 1380 6640 0 0 0.2 0.2 {}
