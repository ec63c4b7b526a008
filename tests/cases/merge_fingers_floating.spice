* two floating pieces of metal, as signoff writes them: island couples a, b
* and vss, stub touches g alone
.subckt pair a b g vss
X0 a g b vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u pre_layout=0
Cw0 a island 2e-15
Cw1 b island 2e-15
Cw2 island vss 4e-15
Cw3 a vss 3e-15
Cw4 g stub 1e-15
Rfloat0 island 0 1e15
Rfloat1 stub 0 1e15
.ends pair
