.subckt vco_core VDD VSS VCTRL BAND0 BAND1 BAND2 BAND3 RING_EN IBIAS_VCO IBAND_CP OUTP OUTN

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
* Mp1, a copy of the diode, so its source-drain voltage equals its own Vsg
Xmp1 v3 v1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 as=23.2p ad=23.2p ps=160.6u pd=160.6u
* a quarter of the reference current for the amplifier tail
Xamp1_tail_source amp1_tail_gate v1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* receives the tail copy, same size as the tail
Xamp1_tail_diode amp1_tail_gate amp1_tail_gate VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u

* CURRENT CONTROLLER AMPLIFIER
* amplifier tail, a quarter of I_tot
Xamp1_tail amp1_common amp1_tail_gate VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* wide pair keeps the tail in saturation with V1 near 0.6 V
Xamp1_plus amp1_diode v3 amp1_common VSS sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* matched to the plus device
Xamp1_minus amp1_other v1 amp1_common VSS sg13_lv_nmos w=8u l=0.26u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* diode load, its gm sets the internal pole far above the loop
Xamp1_load_plus amp1_diode amp1_diode VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* matched diode load
Xamp1_load_minus amp1_other amp1_other VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 6.4 times the plus side, so balance gives 0.8 of I_tot
Xamp1_output vbias amp1_diode VDD VDD sg13_lv_pmos w=12.8u l=0.5u ng=2 as=3.712p ad=3.712p ps=26.18u pd=26.18u
* same as the replica tail, makes V_bias a low-impedance node
Xbias_master vbias vbias VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
* holds the tails off while RING_EN is low
Xvbias_off vbias enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* CURRENT REPLICA AND SENSE
* a quarter of a ring stage pair, gate at VDD
Xreplica_pair v3 VDD replica_common VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
* a quarter of a ring tail
Xreplica_tail replica_common vbias VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u
* Mn4 base segment, weighted like the band DAC base
Xsense_base v3 v2 VSS VSS sg13_lv_nmos w=0.7u l=8u ng=1 as=0.203p ad=0.203p ps=1.98u pd=1.98u
* Mn4 segment, weighted like its band bit
Xsense_bit0 v3 v2 sense0 VSS sg13_lv_nmos w=0.3u l=8u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* small, the segment carries well under 1 uA
Xsense_switch0 sense0 BAND0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Mn4 segment, weighted like its band bit
Xsense_bit1 v3 v2 sense1 VSS sg13_lv_nmos w=0.6u l=8u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* small, the segment carries well under 1 uA
Xsense_switch1 sense1 BAND1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Mn4 segment, weighted like its band bit
Xsense_bit2 v3 v2 sense2 VSS sg13_lv_nmos w=1.2u l=8u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* small, the segment carries well under 1 uA
Xsense_switch2 sense2 BAND2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* Mn4 segment, weighted like its band bit
Xsense_bit3 v3 v2 sense3 VSS sg13_lv_nmos w=2.4u l=8u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* small, the segment carries well under 1 uA
Xsense_switch3 sense3 BAND3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* dominant pole of the current loop, tied to VDD so V3 follows the supply above the loop bandwidth
Xv3_cap v3 VDD cap_cmim w=20u l=20u

* SWING GENERATOR
* top resistor, its drop with the sink current sets V4
Xv4_top VDD v4 VSS rppd w=0.5u l=20.5u b=0
* with the bottom resistor sets the divider ratio a near 0.95
Xv4_middle v4 v2 VSS rppd w=0.5u l=145u b=0
* tap for V2 at about 0.63 of V4
Xv4_bottom v2 v4_foot VSS rppd w=0.5u l=243u b=0
* opens the divider while RING_EN is low
Xv4_switch v4_foot RING_EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* sized with the top resistor for V4 near 0.7 V at 1.2 V
Xv4_sink v4 nbias VSS VSS sg13_lv_nmos w=14u l=1u ng=8 as=4.06p ad=4.06p ps=28.58u pd=28.58u

* SWING CONTROLLER AMPLIFIER
* four mirror units, 10 uA
Xamp2_tail amp2_common nbias VSS VSS sg13_lv_nmos w=4u l=1u ng=4 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* wide pair for gm at 5 uA per side
Xamp2_plus amp2_diode v5 amp2_common VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* matched to the plus device
Xamp2_minus vload v4 amp2_common VSS sg13_lv_nmos w=4u l=0.26u ng=2 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* long diode load for gain
Xamp2_load_plus amp2_diode amp2_diode VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* mirror load, output node V_load
Xamp2_load_minus vload amp2_diode VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* pulls V_load to VDD, the loads are off while RING_EN is low
Xvload_off vload RING_EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* SWING REPLICA
* a quarter of a ring load
Xswing_load v5 vload VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* a quarter of a ring pair, gate at VDD
Xswing_pair v5 VDD swing_common VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.48p ad=3.48p ps=24.58u pd=24.58u
* a quarter of a ring tail
Xswing_tail swing_common vbias VSS VSS sg13_lv_nmos w=2.5u l=0.3u ng=1 as=0.725p ad=0.725p ps=5.58u pd=5.58u

* RING
* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair1a n1 OUTN common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair1b p1 OUTP common1 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload1a n1 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload1b p1 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap1a n1 VSS cap_cmim w=15u l=15u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap1b p1 VSS cap_cmim w=15u l=15u
* long for output resistance, sized for 0.3 V at the slow corner top band
Xtail1 common1 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair2a n2 p1 common2 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair2b p2 n1 common2 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload2a n2 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload2b p2 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap2a n2 VSS cap_cmim w=15u l=15u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap2b p2 VSS cap_cmim w=15u l=15u
* long for output resistance, sized for 0.3 V at the slow corner top band
Xtail2 common2 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair3a n3 p2 common3 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair3b p3 n2 common3 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload3a n3 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload3b p3 vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap3a n3 VSS cap_cmim w=15u l=15u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap3b p3 VSS cap_cmim w=15u l=15u
* long for output resistance, sized for 0.3 V at the slow corner top band
Xtail3 common3 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair4a OUTN p3 common4 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so the stage gain stays near 1.6 in band 15 at ff and 125 C, where 32 um fell to the ring's limit
Xpair4b OUTP n3 common4 VSS sg13_lv_nmos w=48u l=0.13u ng=8 as=13.92p ad=13.92p ps=96.58u pd=96.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload4a OUTN vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* wide so V_load stays above the amplifier's floor at the slow corner
Xload4b OUTP vload VDD VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap4a OUTN VSS cap_cmim w=15u l=15u
* load capacitance that sets the band plan at about 2 mA for 480 MHz
Xcap4b OUTP VSS cap_cmim w=15u l=15u
* long for output resistance, sized for 0.3 V at the slow corner top band
Xtail4 common4 vbias VSS VSS sg13_lv_nmos w=10u l=0.3u ng=4 as=2.9p ad=2.9p ps=20.58u pd=20.58u

* START-UP
* small, only holds stage 1 unbalanced while the ring is off
Xstart_high p1 RING_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* small, only holds stage 1 unbalanced while the ring is off
Xstart_low n1 enable_bar VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* PUMP REFERENCE
* one finger of the reference diode, a sixteenth of the reference current
Xpump_copy pump_drain v1 VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* Hold the copy's drain one unit Vsg below VDD, as the diode's own drain sits, since a 0.5 um copy moves 12 %/V with its drain.
Xpump_sense pump_regulate pump_drain VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u
* three mirror units, so the sense device runs at the copy's current
Xpump_sense_sink pump_regulate pump_gate VSS VSS sg13_lv_nmos w=1.5u l=2u ng=3 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* Pull the regulating gate down from the bias mirror, because with no current the copy's drain can rest at VDD.
Xpump_start pump_regulate nbias VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* wide for a small drop, since V1 falls to 0.62 V in band 15 at 1.14 V
Xpump_cascode pump_gate pump_regulate pump_drain VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.8p ad=5.8p ps=40.58u pd=40.58u
* Each mirror unit is a 0.5/2 um device under a 10/0.5 um cascode on the same gate, so both feet sit at one voltage.
Xpump_mirror_cascode pump_gate pump_gate pump_mirror_foot VSS sg13_lv_nmos w=30u l=0.5u ng=6 as=8.7p ad=8.7p ps=60.58u pd=60.58u
* three units take the copy
Xpump_mirror pump_mirror_foot pump_gate VSS VSS sg13_lv_nmos w=1.5u l=2u ng=3 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* four units of the cascode
Xpump_output_cascode IBAND_CP pump_gate pump_output_foot VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=11.6p ad=11.6p ps=80.58u pd=80.58u
* four units, so IBAND_CP is a twelfth of the reference current
Xpump_output pump_output_foot pump_gate VSS VSS sg13_lv_nmos w=2u l=2u ng=4 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* turns the copy off while RING_EN is low
Xpump_off pump_gate enable_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

.ends vco_core
