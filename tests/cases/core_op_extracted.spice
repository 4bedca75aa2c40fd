* vco_core, extracted by Magic
* parallel fingers combined by layout/combine_fingers.py
.subckt vco_core VDD VSS VCTRL OUTP OUTN
Xf2 VDD vload n1 VDD sg13_lv_pmos w=5u l=0.13u m=4 as=0.95p ad=1.325p ps=5.38u pd=8.03u pre_layout=0
Xf3 VDD v1 v3 VDD sg13_lv_pmos w=5u l=0.5u m=16 as=0.95p ad=1.04375p ps=5.38u pd=6.0425u pre_layout=0
Xf4 VDD v1 v1 VDD sg13_lv_pmos w=5u l=0.5u m=8 as=0.95p ad=1.04375p ps=5.38u pd=6.0425u pre_layout=0
Xf5 VDD v1 v1 VDD sg13_lv_pmos w=5u l=0.5u m=16 as=0.95p ad=1.04375p ps=5.38u pd=6.0425u pre_layout=0
Xf6 VDD v1 amp1_tail_gate VDD sg13_lv_pmos w=5u l=0.5u m=4 as=0.95p ad=1.325p ps=5.38u pd=8.03u pre_layout=0
Xf7 common1 OUTN n1 VSS sg13_lv_nmos w=6u l=0.13u m=8 as=1.14p ad=1.365p ps=6.38u pd=7.955u pre_layout=0
Xf8 common1 OUTP p1 VSS sg13_lv_nmos w=6u l=0.13u m=8 as=1.14p ad=1.365p ps=6.38u pd=7.955u pre_layout=0
Xf9 VSS vbias common1 VSS sg13_lv_nmos w=2.5u l=0.3u m=4 as=0.475p ad=0.6625p
+ ps=2.88u pd=4.28u pre_layout=0
X12 n1 VSS cap_cmim l=15u w=15u
Cw0 n1 p1 1.2e-15
.ends
