* pair, extracted by Magic
.subckt pair D1 D2 G1 G2 S VSS
X0 D1 G1 S VSS sg13_lv_nmos ad=1.14p pd=6.38u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X1 S G1 D1 VSS sg13_lv_nmos ad=1.5p pd=8u as=1.14p ps=6.38u w=6u l=0.13u
+ pre_layout=0
X2 D2 G2 S VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X3 D2 G2 S VSS sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=3u l=0.13u pre_layout=0
X4 D1 VSS rppd l=12u w=1u b=0
Cw0 D1 D2 2.05e-15
.ends
