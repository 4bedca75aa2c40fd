.subckt vco_core VDD VSS VCTRL OUTP OUTN
Xreference_diode v1 v1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u
Xmp1 v3 v1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u
Xamp1_tail_source amp1_tail_gate v1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
Xpair1a n1 OUTN common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
Xpair1b p1 OUTP common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
Xload1a n1 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
Xtail1 common1 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u
Xcap1a n1 VSS cap_cmim w=15u l=15u
.ends vco_core
