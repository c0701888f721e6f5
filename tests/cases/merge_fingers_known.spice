* three fingers of one device, the middle one flipped, a second device and a dummy
.subckt pair a b c vss
X0 a g b vss sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=4u l=2u pre_layout=0
X1 b g a vss sg13_hv_nmos ad=3p pd=8u as=5p ps=10u w=4u l=2u pre_layout=0
X2 a g b vss sg13_hv_nmos ad=7p pd=12u as=11p ps=14u w=4u l=2u pre_layout=0
X3 c g b vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=0.45u pre_layout=0
X4 vss vss vss vss sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=4u l=2u pre_layout=0
C0 a vss 2f
.ends pair
