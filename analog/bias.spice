.subckt bias VDD VSS IBIAS_VCO IBIAS_CP VMID VREF_LOW VREF_HIGH

* BETA MULTIPLIER CORE

* matched PMOS pair, long for low output conductance
Xp_core_diode vgp vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xp_core_mirror vgn vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* unit device, weak inversion at 1.2 uA so the resistor voltage is n kT/q ln 8
Xn_core_diode vgn vgn VSS VSS sg13_lv_nmos w=5u l=2u ng=1 as=1.45p ad=1.45p ps=10.58u pd=10.58u

* eight units
Xn_core_wide core_drain vgn core_source VSS sg13_lv_nmos w=40u l=2u ng=8 as=5.8p ad=5.8p ps=42.9u pd=42.9u

* The cascode gate sits on the Vgs stack of the CTAT share, which does not move with VDD.
* It holds the wide device's drain near the diode's voltage, so the core current does not follow VDD.
Xn_core_cascode vgp ctat_drain core_drain VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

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

* CTAT SHARE

* core copy biases the sensing device
Xp_ctat_bias ctat_drain vgp VDD VDD sg13_lv_pmos w=4u l=4u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* low current density for a steep Vgs slope
Xn_ctat_sense ctat_drain ctat VSS VSS sg13_lv_nmos w=4u l=2u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* follower forces the sensing Vgs across the resistor
Xn_ctat_follow sum ctat_drain ctat VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u

* 39 kohm, ratio to the core resistor sets the zero temperature slope
Xr_ctat0 ctat ctat_r1 VSS rppd w=1u l=37.5u
Xr_ctat1 ctat_r1 ctat_r2 VSS rppd w=1u l=37.5u
Xr_ctat2 ctat_r2 ctat_r3 VSS rppd w=1u l=37.5u
Xr_ctat3 ctat_r3 VSS VSS rppd w=1u l=37.5u

* SUM AND OUTPUTS

* three core units for the PTAT share, cascoded like the core
Xn_ptat_cascode sum ctat_drain ptat_drain VSS sg13_lv_nmos w=12u l=1u ng=3 as=1.74p ad=1.74p ps=13.16u pd=13.16u
Xn_ptat_copy ptat_drain vgn VSS VSS sg13_lv_nmos w=15u l=2u ng=3 as=2.175p ad=2.175p ps=16.16u pd=16.16u

* Wide and long PMOS keep the outputs in saturation up to VREF_HIGH at 1.14 V.
* Larger devices slow the start-up through the gate load on SUM.
Xp_sum sum sum VDD VDD sg13_lv_pmos w=60u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
Xp_out_vco IBIAS_VCO sum VDD VDD sg13_lv_pmos w=60u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
Xp_out_cp IBIAS_CP sum VDD VDD sg13_lv_pmos w=60u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u
Xp_out_ladder VREF_HIGH sum VDD VDD sg13_lv_pmos w=60u l=6u ng=6 as=8.7p ad=8.7p ps=64.06u pd=64.06u

* REFERENCE LADDER

* 91 kohm at 10 uA, taps at 0.74, 0.82 and 0.91 V
Xr_high VREF_HIGH VMID VSS rppd w=1u l=35.54u
Xr_mid VMID VREF_LOW VSS rppd w=1u l=31.65u
Xr_low0 VREF_LOW ladder1 VSS rppd w=1u l=73.145u
Xr_low1 ladder1 ladder2 VSS rppd w=1u l=73.145u
Xr_low2 ladder2 ladder3 VSS rppd w=1u l=73.145u
Xr_low3 ladder3 VSS VSS rppd w=1u l=73.145u

.ends bias
