.subckt pfd VDD VSS REF FB DIV_RSTB UP UPB DN DNB PH_EARLY PH_LATE

* INPUTS
XIREFN ref_n REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIREFP ref_n REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XIFBN fb_n FB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIFBP fb_n FB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter

* UP LATCH
XNU1N0 u1 ref_n nu1_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XNU1N1 nu1_s0 up_i VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XNU1P0 u1 ref_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XNU1P1 u1 up_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XNU2N0 u2 u1 nu2_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU2N1 nu2_s0 u3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU2P0 u2 u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU2P1 u2 u3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU3N0 u3 u2 nu3_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU3N1 nu3_s0 rst_d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU3P0 u3 u2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XNU3P1 u3 rst_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
* Two weak inverters delay the set path by about as much as the reset loop's gates take, so the reset
* delay rests mostly on the RC and spreads less over the corners.
XSU1N u1_stage1 u1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; set path delay
XSU1P u1_stage1 u1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; set path delay
XSU2N u1_delayed u1_stage1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; set path delay
XSU2P u1_delayed u1_stage1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; set path delay
XNU4N0 up_i u1_delayed nu4_s0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4N1 nu4_s0 u2 nu4_s1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4N2 nu4_s1 rst_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4P0 up_i u1_delayed VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread
XNU4P1 up_i u2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread
XNU4P2 up_i rst_d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread

* DOWN LATCH
XND1N0 d1 fb_n nd1_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XND1N1 nd1_s0 dn_i VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XND1P0 d1 fb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XND1P1 d1 dn_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; edge input gate
XND2N0 d2 d1 nd2_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND2N1 nd2_s0 d3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND2P0 d2 d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND2P1 d2 d3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND3N0 d3 d2 nd3_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND3N1 nd3_s0 rst_d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND3P0 d3 d2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
XND3P1 d3 rst_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch
* Two weak inverters delay the set path by about as much as the reset loop's gates take, so the reset
* delay rests mostly on the RC and spreads less over the corners.
XSD1N d1_stage1 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; set path delay
XSD1P d1_stage1 d1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; set path delay
XSD2N d1_delayed d1_stage1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; set path delay
XSD2P d1_delayed d1_stage1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; set path delay
XND4N0 dn_i d1_delayed nd4_s0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4N1 nd4_s0 d2 nd4_s1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4N2 nd4_s1 rst_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4P0 dn_i d1_delayed VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread
XND4P1 dn_i d2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread
XND4P2 dn_i rst_d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; three-input output gate, wide pull-up narrows the reset delay's spread

* RESET
XNRSTN0 rst_n u1 nrst_s0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN1 nrst_s0 u2 nrst_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN2 nrst_s1 d1 nrst_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN3 nrst_s2 d2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTP0 rst_n u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP1 rst_n u2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP2 rst_n d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP3 rst_n d2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNHOLDN0 rst_hold rst_n nhold_s0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; divider reset joins, drives the delay resistor
XNHOLDN1 nhold_s0 DIV_RSTB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; divider reset joins, drives the delay resistor
XNHOLDP0 rst_hold rst_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; divider reset joins, drives the delay resistor
XNHOLDP1 rst_hold DIV_RSTB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; divider reset joins, drives the delay resistor
* The RC holds the reset back so that both outputs rise fully before it clears them.
XRRST rst_hold rst_rc VSS rppd w=0.5u l=19u ; about 10 kohm into the driver's gates, most of the reset delay
XIHOLDN rst_d rst_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; high threshold on the RC ramp, drives eight gate inputs
XIHOLDP rst_d rst_rc VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 ad=1.74p as=1.74p pd=12.58u ps=12.58u ; high threshold on the RC ramp, drives eight gate inputs

* OUTPUTS
* A strong inverter from each output gate feeds an inverter for the complement and an always-on transmission
* gate of the same delay for the true output, so each pump switch gate has its own driver.
XIUPAN up_x up_i VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives both output stages
XIUPAP up_x up_i VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; drives both output stages
XIUPBN UPB up_x VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; fast fall turns the source switch fully on
XIUPBP UPB up_x VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; drives the source switch
XTGUPN UP VDD up_x VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; always on, matches the inverter delay
XTGUPP UP VSS up_x VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; always on, matches the inverter delay
XIDNAN dn_x dn_i VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives both output stages
XIDNAP dn_x dn_i VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.58p as=1.16p pd=4.58u ps=9.16u ; drives both output stages
XIDNBN DNB dn_x VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the dummy sink switch
XIDNBP DNB dn_x VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; drives the dummy sink switch
XTGDNN DN VDD dn_x VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; always on, matches the inverter delay
XTGDNP DN VSS dn_x VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; always on, matches the inverter delay

* FLAG LATCH TIMING
* The flag latches open when the reset fires and close 0.5 to 0.9 ns after it ends, by which time each
* window node has stopped and its threshold inverter has settled.
XSAMPLEN sample_bar rst_hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; opens the latches at once
XSAMPLEP sample_slow rst_hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; closes them through the RC
XRSAMPLE sample_slow sample_bar VSS rppd w=0.5u l=10u ; about 5 kohm, sets the hold after the reset
XCSAMPLE sample_bar VSS cap_cmim w=7u l=7u ; hold capacitor
XISAMPLEN sample sample_bar VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; latch enable
XISAMPLEP sample sample_bar VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch enable
XICLEARN clear sample VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; latch enable, complement
XICLEARP clear sample VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; latch enable, complement
XIDIVN div_reset DIV_RSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIDIVP div_reset DIV_RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter

* PHASE WINDOW
* Each output's pulse charges an RC from VDD through a switch on the output gate. The node holds its
* peak until the flag latch has closed and is then emptied, so the latch compares the whole pulse, error
* plus reset delay, with the threshold. DIV_RSTB = 0 empties both nodes and opens both latches, so both flags read 0.
XCHWUP up_charge up_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; charges the window while the output is high
XRWUP up_charge up_rc VSS rppd w=0.5u l=32u ; window resistor, about 17 kohm
XCWUP up_rc VSS cap_cmim w=7u l=7u ; window capacitor
XEWUPN0 up_rc clear up_empty VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window after the sample, weak so it never races the latch
XEWUPN1 up_empty up_i VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window after the sample, weak so it never races the latch
XRWUPN up_rc div_reset VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window in reset
XIWUPN up_long up_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window threshold
XIWUPP up_long up_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window threshold
XTGWUPN late_hold sample up_long VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag latch input
XTGWUPP late_hold clear up_long VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag latch input
XIFUPN PH_LATE late_hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; flag output
XIFUPP PH_LATE late_hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag output
XIKUPN late_hold PH_LATE VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XIKUPP late_hold PH_LATE VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XCHWDN dn_charge dn_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; charges the window while the output is high
XRWDN dn_charge dn_rc VSS rppd w=0.5u l=32u ; window resistor, about 17 kohm
XCWDN dn_rc VSS cap_cmim w=7u l=7u ; window capacitor
XEWDNN0 dn_rc clear dn_empty VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window after the sample, weak so it never races the latch
XEWDNN1 dn_empty dn_i VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window after the sample, weak so it never races the latch
XRWDNN dn_rc div_reset VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; empties the window in reset
XIWDNN dn_long dn_rc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window threshold
XIWDNP dn_long dn_rc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window threshold
XTGWDNN early_hold sample dn_long VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag latch input
XTGWDNP early_hold clear dn_long VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag latch input
XIFDNN PH_EARLY early_hold VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; flag output
XIFDNP PH_EARLY early_hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; flag output
XIKDNN early_hold PH_EARLY VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XIKDNP early_hold PH_EARLY VDD VDD sg13_lv_pmos w=0.3u l=3u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper

.ends pfd
