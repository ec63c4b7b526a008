* four fingers of one transistor, one of them drawn mirrored, one finger of
* another width, and a capacitor, as Magic and signoff write them
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.9p ps=10.76u w=5u l=0.45u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
X3 a g b vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u m=2 pre_layout=0
X4 a g b vss sg13_hv_nmos ad=0.5p pd=2.5u as=0.5p ps=2.5u w=2u l=0.45u pre_layout=0
X5 a vss cap_cmim l=40u w=80u
Cw0 a b 1.2e-13
.ends pair
