.subckt ring_plain VDD VSS VCTRL BAND0 BAND1 BAND2 BAND3 RING_EN IBIAS_VCO OUTP OUTN

* ENABLE
* minimum inverter, drives only switch gates
Xenable_bar_p enable_bar RING_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* minimum inverter, drives only switch gates
Xenable_bar_n enable_bar RING_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* BIAS INPUT
* lifts IBIAS_VCO 0.25 V above the mirror gate, so IBIAS_VCO can bias the fold sink's cascode
Xcascode_resistor IBIAS_VCO bias_foot VSS rppd w=1u l=96u b=0
* wide enough to drop under 10 mV at 10 uA
Xbias_switch bias_foot RING_EN nbias VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* four 1/1 um units of 2.5 uA, long for mirror matching
Xbias_diode nbias nbias VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* small pull-down, only discharges the mirror gates
Xbias_off nbias enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BAND DAC
* binary weight of the band step, in mirror units
Xdac_bit0 dac0 nbias VSS VSS sg13_lv_nmos w=3u l=1u ng=3 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* scaled with its bit so the drop stays near 10 mV
Xdac_switch0 v1 BAND0 dac0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* binary weight of the band step, in mirror units
Xdac_bit1 dac1 nbias VSS VSS sg13_lv_nmos w=6u l=1u ng=6 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* scaled with its bit so the drop stays near 10 mV
Xdac_switch1 v1 BAND1 dac1 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* binary weight of the band step, in mirror units
Xdac_bit2 dac2 nbias VSS VSS sg13_lv_nmos w=12u l=1u ng=12 as=3.48p ad=3.48p ps=24.58u pd=24.58u
* scaled with its bit so the drop stays near 10 mV
Xdac_switch2 v1 BAND2 dac2 VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* binary weight of the band step, in mirror units
Xdac_bit3 dac3 nbias VSS VSS sg13_lv_nmos w=24u l=1u ng=24 as=6.96p ad=6.96p ps=48.58u pd=48.58u
* scaled with its bit so the drop stays near 10 mV
Xdac_switch3 v1 BAND3 dac3 VSS sg13_lv_nmos w=8u l=0.13u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* TUNING V-TO-I
* wide so gm R_vi stays over 3 at the slow corner
Xtune fold VCTRL tune_source VSS sg13_lv_nmos w=32u l=1u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u
* R_vi, sets the oscillator gain
Xtune_degeneration tune_source VSS VSS rppd w=1u l=43u b=0

* FOLDING STAGE
* Fold sits one resistor drop below VDD, because the bias diode matches the common-gate device.
Xfold_resistor VDD fold_bias_top VSS rppd w=0.5u l=33.5u b=0
* matches the common-gate device
Xfold_bias_diode fold_bias fold_bias fold_bias_top VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* same as the fold sink, its drain moves too little to need a cascode
Xfold_bias_sink fold_bias nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* carries the tuning current plus the sink, short so its gate slews fast
Xfold_input fold fold_gate VDD VDD sg13_lv_pmos w=14u l=0.5u ng=7 as=4.06p ad=4.06p ps=28.58u pd=28.58u
* holds fold about 0.3 V below VDD
Xfold_common_gate fold_gate fold_bias fold VDD sg13_lv_pmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* keeps the sink current flat as the input gate follows VDD
Xfold_cascode fold_gate IBIAS_VCO fold_foot VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* 16 to 21 uA over the corners, enough to slew the input gate, small gate on the mirror
Xfold_sink fold_foot nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* copy of the input device
Xfold_copy fold_copy_drain fold_gate VDD VDD sg13_lv_pmos w=14u l=0.5u ng=7 as=4.06p ad=4.06p ps=28.58u pd=28.58u
* holds the copy's drain near fold
Xfold_copy_cascode fold_return_gate fold_bias fold_copy_drain VDD sg13_lv_pmos w=32u l=0.5u ng=8 as=9.28p ad=9.28p ps=64.58u pd=64.58u
* takes the fold sink's current back out, so only the tuning current returns
Xfold_return_sink fold_return_gate nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* receives the tuning current, as long as a DAC unit
Xfold_return_diode fold_return_gate fold_return_gate VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* Return the tuning current on V1 through a device as long as a DAC unit, so it follows V1 no more than the DAC does.
Xfold_return v1 fold_return_gate VSS VSS sg13_lv_nmos w=16u l=1u ng=8 as=4.64p ad=4.64p ps=32.58u pd=32.58u
* turns the return off while RING_EN is low
Xfold_off fold_return_gate enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* turns the folding stage off while RING_EN is low
Xfold_gate_off fold_gate RING_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* REFERENCE CURRENT
* wide so V1 sits no more than 0.56 V below VDD at the top band
Xreference_diode v1 v1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u

* TAIL BIAS
* 0.915 of the reference diode, so the tails carry 3.87 I_ref as vco_core's do at tt in band 3 at 0.836 V
Xtail_source vbias v1 VDD VDD sg13_lv_pmos w=73.2u l=0.5u ng=16 as=21.228p ad=21.228p ps=146.98u pd=146.98u
* vco_core's bias_master, a quarter of a ring tail
Xbias_master vbias vbias VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
* holds the tails off while RING_EN is low
Xvbias_off vbias enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* LOAD GATE
* eight mirror units, 20 uA, so the resistor stays short
Xload_sink load_mirror nbias VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* long for mirror matching
Xload_mirror_diode load_mirror load_mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* copy of the diode, feeds the resistor
Xload_source vload load_mirror VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* Sets V_load at 0.585 V, where the ring's swing at 400 MHz matches vco_core's at tt. Current times rppd is flat
* over temperature, as for vco_core's V4.
Xload_resistor vload load_foot VSS rppd w=1u l=102u b=0
* vco_core's V4 switch, opens the resistor while RING_EN is low
Xload_switch load_foot RING_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* pulls V_load to VDD, the loads are off while RING_EN is low
Xvload_off vload RING_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* RING
* vco_core's pair, so that only the biasing differs
Xpair1a n1 OUTN common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's pair, so that only the biasing differs
Xpair1b p1 OUTP common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's load, its gate on the fixed V_load
Xload1a n1 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load, its gate on the fixed V_load
Xload1b p1 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load capacitance
Xcap1a n1 VSS cap_cmim w=15u l=15u
* vco_core's load capacitance
Xcap1b p1 VSS cap_cmim w=15u l=15u
* vco_core's tail, four times the tail diode
Xtail1 common1 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* vco_core's pair, so that only the biasing differs
Xpair2a n2 p1 common2 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's pair, so that only the biasing differs
Xpair2b p2 n1 common2 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's load, its gate on the fixed V_load
Xload2a n2 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load, its gate on the fixed V_load
Xload2b p2 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load capacitance
Xcap2a n2 VSS cap_cmim w=15u l=15u
* vco_core's load capacitance
Xcap2b p2 VSS cap_cmim w=15u l=15u
* vco_core's tail, four times the tail diode
Xtail2 common2 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* vco_core's pair, so that only the biasing differs
Xpair3a n3 p2 common3 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's pair, so that only the biasing differs
Xpair3b p3 n2 common3 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's load, its gate on the fixed V_load
Xload3a n3 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load, its gate on the fixed V_load
Xload3b p3 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load capacitance
Xcap3a n3 VSS cap_cmim w=15u l=15u
* vco_core's load capacitance
Xcap3b p3 VSS cap_cmim w=15u l=15u
* vco_core's tail, four times the tail diode
Xtail3 common3 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* vco_core's pair, so that only the biasing differs
Xpair4a OUTN p3 common4 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's pair, so that only the biasing differs
Xpair4b OUTP n3 common4 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* vco_core's load, its gate on the fixed V_load
Xload4a OUTN vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load, its gate on the fixed V_load
Xload4b OUTP vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* vco_core's load capacitance
Xcap4a OUTN VSS cap_cmim w=15u l=15u
* vco_core's load capacitance
Xcap4b OUTP VSS cap_cmim w=15u l=15u
* vco_core's tail, four times the tail diode
Xtail4 common4 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* START-UP
* small, only holds stage 1 unbalanced while the ring is off
Xstart_high p1 RING_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* small, only holds stage 1 unbalanced while the ring is off
Xstart_low n1 enable_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

.ends ring_plain
