* four fingers of one device, a dummy and a device on another gate
.subckt pair d g1 g2 s vss
X0 vss vss vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.42n ps=3.2m w=5u l=0.45u pre_layout=0
X1 d g1 s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.2u pre_layout=0
X2 s g1 d vss sg13_lv_nmos ad=3p pd=12u as=4p ps=16u w=4u l=0.2u pre_layout=0
X3 d g1 s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u
+ w=4u l=0.2u pre_layout=0
X4 d g2 s vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=4u l=0.2u pre_layout=0
X5 d vss cap_cmim w=10u l=10u
C0 d s 1f
.ends pair
