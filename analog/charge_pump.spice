.subckt charge_pump VDD VSS UP UPB DN DNB ICP0 ICP1 ICP2 PUMP_EN PRESET IBAND_CP IBIAS_CP VMID VREF_LOW VREF_HIGH VCTRL VC_LOW VC_HIGH

* CONTROL LOGIC
XIENN ENB0 PRESETB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIENP ENB0 PRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XIEN2N EN0 ENB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIEN2P EN0 ENB0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XNEN1NA ENB1 ICP0 nen1_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN1NB nen1_mid PRESETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN1PA ENB1 ICP0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN1PB ENB1 PRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XIEN1XN EN1 ENB1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIEN1XP EN1 ENB1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XNEN2NA ENB2 ICP1 nen2_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN2NB nen2_mid PRESETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN2PA ENB2 ICP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN2PB ENB2 PRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XIEN2XN EN2 ENB2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIEN2XP EN2 ENB2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XNEN3NA ENB3 ICP2 nen3_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN3NB nen3_mid PRESETB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN3PA ENB3 ICP2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XNEN3PB ENB3 PRESETB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XIEN3XN EN3 ENB3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIEN3XP EN3 ENB3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XIPREN PRESETB PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIPREP PRESETB PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XHOLDPA hold_mid PRESET VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XHOLDPB HOLD PUMP_EN hold_mid VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic gate
XHOLDNA HOLD PRESET VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic gate
XHOLDNB HOLD PUMP_EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic gate
XITRN TRACK HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XITRP TRACK HOLD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter

* REFERENCE CURRENTS
XPBAND PSENSE PGATE VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; unit diode through the strap below, the size of a source unit
XNBIAS IBIAS_CP IBIAS_CP VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 10 uA bias diode, narrow to keep the node above 0.4 V

* REFERENCE HOLD
* While neither PRESET nor PUMP_EN is high the band current stops, so a keeper that copied one unit before the hold
* sinks it in the band current's place and the pump's reference keeps running through standby. The keeper's own
* gate current drains its hold slowly, and in a DC analysis it leaves the keeper off.
XPCORE PSENSE HOLD IBAND_CP VDD sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; takes the band current while tracking
XNCORE PSENSE TRACK IBAND_CP VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; NMOS half, so PSENSE can fall while the line lags
* While the ring starts, the band current runs into a small diode of its own, so the core's output stays saturated
* and does not pull on the line when the pump takes it back.
XPPARKSW band_park TRACK IBAND_CP VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; takes the band current in hold
XPPARK band_park band_park VDD VDD sg13_lv_pmos w=40u l=4u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; a quarter unit, about 50 mV below the line
XNKEEPSW PSENSE HOLD keep_d VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; joins the keeper in hold
XNKEEP keep_d KEEP_G VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1 ad=0.493p as=0.493p pd=3.98u ps=3.98u ; copy of the cascode bias diode, one unit
XNKEEPTR KEEP_G TRACK NCAS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; small for little charge at the hold
XCKEEP KEEP_G VSS cap_cmim w=36.5u l=36.5u ; 2 pF against the keeper's gate current, 9 pA at ss and 125 C

* GATE LINE START-UP
* The diode's gate line carries every source unit, about 80 pF, which the band current alone would take
* microseconds to charge from a cold start. The strap lets PSENSE fall a threshold below the line while the
* line lags, which turns on a 40 uA pull-down during PRESET; a clamp speeds the line up the other way.
XPSTRAP PGATE VSS PSENSE VDD sg13_lv_pmos w=0.5u l=5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; about 400 kohm, so that a lag of 1 uA turns the pull-down on
XPBOOST boost_a PSENSE PGATE VDD sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; pull-down, on while PSENSE sits a threshold below the line
XNBOOSTEN boost_a PRESET boost_b VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; only during PRESET
XNBOOSTSRC boost_b IBIAS_CP VSS VSS sg13_lv_nmos w=16u l=4u ng=4 ad=2.32p as=3.48p pd=17.16u ps=25.74u ; 40 uA limit
XNUPCLAMP PSENSE PSENSE PGATE VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; lifts the line when the band current falls

* SINK REFERENCE
* The sink copies a replica source whose drain sits at 0.8 to 1.0 V behind a cascode and a switch of the output's
* size, so up and down currents are equal inside the control range and part only by the source's output conductance.
XPREP rep_s PGATE VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; replica of one source unit
XPREPC rep_c PCAS rep_s VDD sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; replica of one unit's cascode
XPREPSW rep_d VSS rep_c VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u ; replica of the output switch
XPSHIFT NREF NREF rep_d VDD sg13_lv_pmos w=192u l=0.5u ng=32 ad=27.84p as=29.58p pd=197.8u ps=210.4u ; level shift, wide so that the replica unit keeps its drain voltage at the slow corner and -40 C
XNREFC NREF NCAS nref_c VSS sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; cascode of the reference
XNREFSW nref_c VDD nref_s VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; matches a branch switch
XNREF nref_s NREF VSS VSS sg13_lv_nmos w=5u l=8u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u ; unit sink, long for a Vgs near 0.43 V
XNCASB NCAS NCAS VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1 ad=0.493p as=0.493p pd=3.98u ps=3.98u ; sets the cascode gate near 0.5 V, leaving both reference devices saturated
XPCASB NCAS PGATE VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; one unit feeds the cascode bias

* SOURCE CASCODE BIAS
* A cascode on every source branch keeps the units' 0.65 pF of drain capacitance off the switches, which would
* otherwise follow VCTRL through a pulse and keep back part of the pump's charge.
XPCASD PCAS PCAS VDD VDD sg13_lv_pmos w=0.5u l=0.2u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; a sixteenth of a unit cascode's W/L leaves each unit about 4 kT/q of drain voltage
XNPCAS PCAS NCAS VSS VSS sg13_lv_nmos w=1.7u l=4u ng=1 ad=0.493p as=0.493p pd=3.98u ps=3.98u ; copy of the cascode bias diode, one unit

* SOURCE BRANCHES
XPSRC0 src0 PGATE VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; 1 unit
XTGC0N PC0 EN0 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XTGC0P PC0 ENB0 PCAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XCOFF0 PC0 EN0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; opens the cascode of a parked branch
XPCAS0 SRC PC0 src0 VDD sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; cascode at one unit's density
XPSRC1 src1 PGATE VDD VDD sg13_lv_pmos w=160u l=4u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; 1 unit
XTGC1N PC1 EN1 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XTGC1P PC1 ENB1 PCAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XCOFF1 PC1 EN1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; opens the cascode of a parked branch
XPCAS1 SRC PC1 src1 VDD sg13_lv_pmos w=8u l=0.2u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; cascode at one unit's density
XPSRC2 src2 PGATE VDD VDD sg13_lv_pmos w=320u l=4u ng=32 ad=46.4p as=49.3p pd=329.3u ps=349.9u ; 2 units
XTGC2N PC2 EN2 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XTGC2P PC2 ENB2 PCAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XCOFF2 PC2 EN2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; opens the cascode of a parked branch
XPCAS2 SRC PC2 src2 VDD sg13_lv_pmos w=16u l=0.2u ng=4 ad=2.32p as=3.48p pd=18.32u ps=27.48u ; cascode at one unit's density
XPSRC3 src3 PGATE VDD VDD sg13_lv_pmos w=640u l=4u ng=64 ad=92.8p as=95.7p pd=658.6u ps=679.1u ; 4 units
XTGC3N PC3 EN3 PCAS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XTGC3P PC3 ENB3 PCAS VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; cascode gate switch, static
XCOFF3 PC3 EN3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; opens the cascode of a parked branch
XPCAS3 SRC PC3 src3 VDD sg13_lv_pmos w=32u l=0.2u ng=8 ad=4.64p as=5.8p pd=36.64u ps=45.8u ; cascode at one unit's density

* SINK BRANCHES
XNSNK0 snk_b0 NREF VSS VSS sg13_lv_nmos w=5u l=8u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u ; 1 unit
XNSW0 snk_c0 EN0 snk_b0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; parks the branch, 5 mV at 15 uA a unit
XNSNKC0 SNK NCAS snk_c0 VSS sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; cascode at the reference's current density
XNSNK1 snk_b1 NREF VSS VSS sg13_lv_nmos w=5u l=8u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u ; 1 unit
XNSW1 snk_c1 EN1 snk_b1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; parks the branch, 5 mV at 15 uA a unit
XNSNKC1 SNK NCAS snk_c1 VSS sg13_lv_nmos w=40u l=1u ng=4 ad=5.8p as=8.7p pd=41.16u ps=61.74u ; cascode at the reference's current density
XNSNK2 snk_b2 NREF VSS VSS sg13_lv_nmos w=10u l=8u ng=4 ad=1.45p as=2.175p pd=11.16u ps=16.74u ; 2 units
XNSW2 snk_c2 EN2 snk_b2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; parks the branch, 5 mV at 15 uA a unit
XNSNKC2 SNK NCAS snk_c2 VSS sg13_lv_nmos w=80u l=1u ng=8 ad=11.6p as=14.5p pd=82.32u ps=102.9u ; cascode at the reference's current density
XNSNK3 snk_b3 NREF VSS VSS sg13_lv_nmos w=20u l=8u ng=8 ad=2.9p as=3.625p pd=22.32u ps=27.9u ; 4 units
XNSW3 snk_c3 EN3 snk_b3 VSS sg13_lv_nmos w=8u l=0.13u ng=1 ad=2.32p as=2.32p pd=16.58u ps=16.58u ; parks the branch, 5 mV at 15 uA a unit
XNSNKC3 SNK NCAS snk_c3 VSS sg13_lv_nmos w=160u l=1u ng=16 ad=23.2p as=26.1p pd=164.6u ps=185.2u ; cascode at the reference's current density

* STEERING SWITCHES
* Every switch gate takes a detector output directly. PRESET = 1 parks the pump at the source cascodes and the sink
* switches above, so the switches may keep toggling while the pump is parked.
* VCTRL takes the inner drain strips of each switch, which cuts its junction leakage.
XPUPOUT VCTRL UPB SRC VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u ; 15 mV at 50 uA, leaving the cascode its drain voltage at 0.95 V
XPUPDUM DUMMY UP SRC VDD sg13_lv_pmos w=12u l=0.13u ng=4 ad=1.74p as=2.61p pd=13.74u ps=20.61u ; matches the output switch
* The sink switches are NMOS with their source on the cascodes' drain. A full gate at VDD puts SNK one Vgs
* below VDD, 0.5 to 0.7 V, which leaves the cascodes saturated, and the switch itself runs as a second cascode
* whenever VCTRL is above VDD less a threshold, so SNK does not follow VCTRL while the switch is on.
XNDNOUT VCTRL DN SNK VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; carries 100 uA at a Vgs near 0.55 V
XNDNDUM DUMMY DNB SNK VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; matches the output switch

* DUMMY BUFFER
* input select
XTGINN BUF_IN PRESETB VCTRL VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; gate load only, small for leakage
XTGINP BUF_IN PRESET VCTRL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; gate load only, small for leakage
XTGMIDN BUF_IN PRESET VMID VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; gate load only
XTGMIDP BUF_IN PRESETB VMID VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; gate load only
* The feedback is taken from VCTRL itself in preset, so the preset switch drop does not count.
XTGFBDN BUF_FB PRESETB DUMMY VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; gate load only
XTGFBDP BUF_FB PRESET DUMMY VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; gate load only
XTGFBVN BUF_FB PRESET VCTRL VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; long to cut standby leakage from VCTRL
XTGFBVP BUF_FB PRESETB VCTRL VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; gate load only, small for leakage
* The buffer stays on while the pump is parked. It then holds the switches' inner nodes at VCTRL,
* so the open switches see no voltage and do not leak.
XNTAIL buf_tail IBIAS_CP VSS VSS sg13_lv_nmos w=4u l=4u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u ; 10 uA tail
* first stage
XNINM buf_d1 BUF_FB buf_tail VSS sg13_lv_nmos w=40u l=1u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u ; weak inversion keeps Vgs low at 0.95 V input
XNINP BUF_O1 BUF_IN buf_tail VSS sg13_lv_nmos w=40u l=1u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u ; weak inversion keeps Vgs low at 0.95 V input
XPLDM buf_d1 buf_d1 VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u ; wide for a Vsg near 0.37 V, leaving the pair its Vds at 0.95 V
XPLDP BUF_O1 buf_d1 VDD VDD sg13_lv_pmos w=40u l=1u ng=8 ad=5.8p as=7.25p pd=42.32u ps=52.9u ; wide for a Vsg near 0.37 V, leaving the pair its Vds at 0.95 V
* output stage
XPOUT DUMMY BUF_O1 VDD VDD sg13_lv_pmos w=80u l=0.5u ng=16 ad=11.6p as=13.05p pd=84.64u ps=95.22u ; four times the load's W/L, 20 uA at matched Vsg, short for less gate load
XNOUT DUMMY IBIAS_CP VSS VSS sg13_lv_nmos w=8u l=4u ng=2 ad=1.16p as=2.32p pd=8.58u ps=17.16u ; 20 uA sink
* Miller compensation with nulling resistor
XCC BUF_O1 buf_cz cap_cmim w=19u l=19u ; 0.55 pF
XRZ buf_cz DUMMY VSS rppd w=1u l=15.5u b=0 ; 4 kohm puts the zero left of the output pole
* preset path
* A PMOS-only switch because its NMOS half would leak from VCTRL at 125 C in standby.
XPPRESET VCTRL PRESETB DUMMY VDD sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.725p as=1.45p pd=5.58u ps=11.16u ; small for less junction leakage, its drop is inside the preset loop

* The capacitor holds the dummy node within 10 to 20 mV while one side pumps alone for 1 ns. The dummy switch
* would otherwise bring back into VCTRL the buffer's error at the next pulse.
XCDUM DUMMY VSS cap_cmim w=36.5u l=36.5u ; 2 pF

* COMPARATORS
* The first stage cannot pull below its tail node, so a second stage at the load's current
* density restores the swing and trips where both first-stage drains are equal.
* HI comparator
XNHIT hi_tail IBIAS_CP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 uA tail
XNHIP hi_d1 VCTRL hi_tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; weak inversion, low Vgs at 0.95 V
XNHIM hi_o1 VREF_HIGH hi_tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; weak inversion, low Vgs at 0.95 V
XPHILD hi_d1 hi_d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; wide for a low Vsg, keeps the pair saturated
XPHILO hi_o1 hi_d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; wide for a low Vsg, keeps the pair saturated
XPHIH hi_h hi_d1 VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; hysteresis current, a fraction of one side
XPHIHS hi_o1 hi_x hi_h VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; hysteresis switch
XPHICS hi_x hi_o1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; same density as the load
XNHICS hi_x IBIAS_CP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2.5 uA sink
XIHION VC_HIGH hi_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; output driver
XIHIOP VC_HIGH hi_x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; output driver
* LO comparator
XNLOT lo_tail IBIAS_CP VSS VSS sg13_lv_nmos w=2u l=4u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; 5 uA tail
XNLOP lo_d1 VREF_LOW lo_tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; weak inversion, low Vgs at 0.95 V
XNLOM lo_o1 VCTRL lo_tail VSS sg13_lv_nmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; weak inversion, low Vgs at 0.95 V
XPLOLD lo_d1 lo_d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; wide for a low Vsg, keeps the pair saturated
XPLOLO lo_o1 lo_d1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; wide for a low Vsg, keeps the pair saturated
XPLOH lo_h lo_d1 VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 ad=0.725p as=0.725p pd=5.58u ps=5.58u ; hysteresis current, a fraction of one side
XPLOHS lo_o1 lo_x lo_h VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; hysteresis switch
XPLOCS lo_x lo_o1 VDD VDD sg13_lv_pmos w=20u l=1u ng=4 ad=2.9p as=4.35p pd=21.16u ps=31.74u ; same density as the load
XNLOCS lo_x IBIAS_CP VSS VSS sg13_lv_nmos w=1u l=4u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; 2.5 uA sink
XILOON VC_LOW lo_x VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; output driver
XILOOP VC_LOW lo_x VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; output driver
.ends charge_pump
