* a finger without its width
.subckt pair a b vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u l=2u pre_layout=0
.ends pair
