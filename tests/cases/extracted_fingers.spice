* pair, extracted by Magic
.subckt pair a b c vss
X0 c b a vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 a b c vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X2 c b a vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0
X3 a b c vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u
+ w=2u l=0.45u pre_layout=0
X4 a vss c vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.45u pre_layout=0
X5 vss vss vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=1u l=0.45u pre_layout=0
X6 a b c vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X7 a c cap_cmim w=57.75u l=57.75u
Cw0 a b 2.2323e-16
Cw1 a vss 5.2219e-16
.ends pair
