.subckt bias VDD VSS IBIAS_VCO IBIAS_CP VMID VREF_LOW VREF_HIGH

* BETA MULTIPLIER CORE

* matched PMOS pair, long for low output conductance
Xp_core_diode vgp vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xp_core_mirror vgn vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* unit device, weak inversion at 1.2 uA so the resistor voltage is n kT/q ln 8
Xn_core_diode vgn vgn VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* eight units
Xn_core_wide core_drain vgn core_source VSS sg13_lv_nmos w=40u l=2u ng=8 as=5.8p ad=5.8p ps=42.9u pd=42.9u

* The cascode gate sits on a stack of two NMOS diodes, which does not move with VDD.
* It holds the wide device's drain near the diode's voltage, so the core current does not follow VDD.
Xn_core_cascode vgp cascode core_drain VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.16p ad=2.32p ps=8.58u pd=17.16u

* 60 kohm sets 1.2 uA in the core
Xr_core0 core_source core_r1 VSS rppd w=1u l=57.75u
Xr_core1 core_r1 core_r2 VSS rppd w=1u l=57.75u
Xr_core2 core_r2 core_r3 VSS rppd w=1u l=57.75u
Xr_core3 core_r3 VSS VSS rppd w=1u l=57.75u

* START-UP

* weak pull-down on the PMOS gates while START is high
Xn_start vgp start VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* gate capacitor couples START up with the supply ramp
Xp_start_cap VDD start VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* core copy discharges START, after which no start-up device carries current
Xn_start_clear start vgn VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* CASCODE BIAS

* one core unit into two stacked diodes, 0.59 V at typical
Xp_cascode_bias cascode vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* narrow, so the stack reaches a cascode voltage with both devices at one core unit
Xn_cascode_upper cascode cascode cascode_low VSS sg13_lv_nmos w=1.5u l=2u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* lower diode, same size as the core's own unit
Xn_cascode_lower cascode_low cascode_low VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* CTAT SHARE

* one core unit biases the junction
Xp_junction_bias junction vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* The drop of the p+ to n-well junctions with the well on VSS, the vertical PNP of a CMOS bandgap.
* Gate, source and drain are tied, so the channel never conducts. Wide for a low drop at -40 C.
Xp_junction junction junction junction VSS sg13_lv_pmos w=40u l=0.13u ng=8 as=5.8p ad=5.8p ps=42.9u pd=42.9u

* The amplifier holds the resistor's top at the junction voltage through the PMOS source below.
* Its pair is narrow and long, so its common source sits low enough for the pair to stay
* saturated with the junction at 0.83 V and VDD at 1.14 V.
* two core units of tail
Xn_amp_tail amp_tail vgn VSS VSS sg13_lv_nmos w=10u l=2u ng=2 as=1.45p ad=2.9p ps=10.58u pd=21.16u
* input on the junction
Xn_amp_junction amp_out junction amp_tail VSS sg13_lv_nmos w=6u l=4u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* input on the resistor, matches the junction side
Xn_amp_resistor amp_mirror ctat amp_tail VSS sg13_lv_nmos w=6u l=4u ng=1 as=1.74p ad=1.74p ps=12.58u pd=12.58u
* mirror diode on the resistor side, so the loop through the PMOS source is negative
Xp_amp_mirror amp_mirror amp_mirror VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=1.45p ad=2.9p ps=10.58u pd=21.16u
* matches the diode
Xp_amp_load amp_out amp_mirror VDD VDD sg13_lv_pmos w=10u l=2u ng=2 as=1.45p ad=2.9p ps=10.58u pd=21.16u

* 7 uA source of the CTAT share, wide for a low Vsg that keeps the amplifier's output off its pair
Xp_ctat ctat amp_out VDD VDD sg13_lv_pmos w=60u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
* 0.15 pF Miller capacitor, the loop's dominant pole
Xc_ctat amp_out ctat cap_cmim w=10u l=10u
* 103 kohm, ratio to the core resistor sets the zero temperature slope
Xr_ctat0 ctat ctat_r1 VSS rppd w=1u l=100u
Xr_ctat1 ctat_r1 ctat_r2 VSS rppd w=1u l=100u
Xr_ctat2 ctat_r2 ctat_r3 VSS rppd w=1u l=100u
Xr_ctat3 ctat_r3 VSS VSS rppd w=1u l=100u

* PTAT SHARE

* four core units, cascoded like the core
Xn_ptat_cascode sum cascode ptat_drain VSS sg13_lv_nmos w=32u l=1u ng=8 as=4.64p ad=4.64p ps=34.32u pd=34.32u
Xn_ptat_copy ptat_drain vgn VSS VSS sg13_lv_nmos w=20u l=2u ng=4 as=2.9p ad=2.9p ps=21.16u pd=21.16u
* wide and long, so its copies stay saturated at the top of the ladder from 1.14 V
Xp_sum sum sum VDD VDD sg13_lv_pmos w=120u l=6u ng=12 as=17.4p ad=17.4p ps=128.12u pd=128.12u

* OUTPUTS

* Each output adds 0.81 of the PTAT diode and 0.81 of the CTAT source, 10 uA at typical.
Xp_out_vco IBIAS_VCO sum VDD VDD sg13_lv_pmos w=97.2u l=6u ng=12 as=17.4p ad=17.4p ps=128.12u pd=128.12u
Xp_out_vco_ctat IBIAS_VCO amp_out VDD VDD sg13_lv_pmos w=48.9u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
Xp_out_cp IBIAS_CP sum VDD VDD sg13_lv_pmos w=97.2u l=6u ng=12 as=17.4p ad=17.4p ps=128.12u pd=128.12u
Xp_out_cp_ctat IBIAS_CP amp_out VDD VDD sg13_lv_pmos w=48.9u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
Xp_out_ladder VREF_HIGH sum VDD VDD sg13_lv_pmos w=97.2u l=6u ng=12 as=17.4p ad=17.4p ps=128.12u pd=128.12u
Xp_out_ladder_ctat VREF_HIGH amp_out VDD VDD sg13_lv_pmos w=48.9u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u

* REFERENCE LADDER

* 92 kohm at 10 uA, taps at 0.73, 0.83 and 0.92 V
Xr_high VREF_HIGH VMID VSS rppd w=1u l=37.3u
Xr_mid VMID VREF_LOW VSS rppd w=1u l=37.3u
Xr_low0 VREF_LOW ladder1 VSS rppd w=1u l=71.6u
Xr_low1 ladder1 ladder2 VSS rppd w=1u l=71.6u
Xr_low2 ladder2 ladder3 VSS rppd w=1u l=71.6u
Xr_low3 ladder3 VSS VSS rppd w=1u l=71.6u

.ends bias
