* a transistor line that lost its bulk net
.subckt pair a b g vss
X0 a g b sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.45u
.ends pair
