.subckt pfd VDD VSS REF FB DIV_RSTB UP UPB DN DNB PH_EARLY PH_LATE

* INPUTS
* Both inputs see the same load so that neither side gains a static offset.
XIREFN ref_n REF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIREFP ref_n REF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XIFBN fb_n FB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; logic inverter
XIFBP fb_n FB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; logic inverter
XIREFCKN ref_ck ref_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; clock for the window flags
XIREFCKP ref_ck ref_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clock for the window flags
XIFBCKN fb_ck fb_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; load matching the reference side
XIFBCKP fb_ck fb_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; load matching the reference side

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
XNU4N0 up_i u1 nu4_s0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4N1 nu4_s0 u2 nu4_s1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4N2 nu4_s1 rst_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XNU4P0 up_i u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack
XNU4P1 up_i u2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack
XNU4P2 up_i rst_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack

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
XND4N0 dn_i d1 nd4_s0 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4N1 nd4_s0 d2 nd4_s1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4N2 nd4_s1 rst_d VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; three-input output gate, wider stack
XND4P0 dn_i d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack
XND4P1 dn_i d2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack
XND4P2 dn_i rst_d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; three-input output gate, wider stack

* RESET
XNRSTN0 rst_n u1 nrst_s0 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN1 nrst_s0 u2 nrst_s1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN2 nrst_s1 d1 nrst_s2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTN3 nrst_s2 d2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; four-input stack, twice width
XNRSTP0 rst_n u1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP1 rst_n u2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP2 rst_n d1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
XNRSTP3 rst_n d2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; four-input stack, twice width
* The reset is held back by two inverters so that both outputs rise fully before it clears them.
XIRD0N rst_c0 rst_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; reset delay stage
XIRD0P rst_c0 rst_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; reset delay stage
XIRD1N rst_del rst_c0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; reset delay stage
XIRD1P rst_del rst_c0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; reset delay stage
XNHOLDN0 rst_hold rst_del nhold_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; divider reset joins the delayed reset
XNHOLDN1 nhold_s0 DIV_RSTB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; divider reset joins the delayed reset
XNHOLDP0 rst_hold rst_del VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; divider reset joins the delayed reset
XNHOLDP1 rst_hold DIV_RSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; divider reset joins the delayed reset
XIHOLDN rst_d rst_hold VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u ; drives six gate inputs
XIHOLDP rst_d rst_hold VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 ad=0.87p as=0.87p pd=6.58u ps=6.58u ; drives six gate inputs

* OUTPUTS
* The true output passes a transmission gate and an inverter, the complement two inverters,
* so both see two stages from the latch.
XTGUPN up_t VDD up_i VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u ; always on, matches an inverter delay
XTGUPP up_t VSS up_i VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u ; always on, matches an inverter delay
XIUPN UP up_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives the pump switch
XIUPP UP up_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the pump switch
XIUPB1N up_c up_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; first stage of the complement
XIUPB1P up_c up_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; first stage of the complement
XIUPB2N UPB up_c VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives the pump switch
XIUPB2P UPB up_c VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the pump switch
XTGDNN dn_t VDD dn_i VSS sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.1218p as=0.1218p pd=1.42u ps=1.42u ; always on, matches an inverter delay
XTGDNP dn_t VSS dn_i VDD sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.2175p as=0.2175p pd=2.08u ps=2.08u ; always on, matches an inverter delay
XIDNN DN dn_t VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives the pump switch
XIDNP DN dn_t VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the pump switch
XIDNB1N dn_c dn_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; first stage of the complement
XIDNB1P dn_c dn_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; first stage of the complement
XIDNB2N DNB dn_c VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; drives the pump switch
XIDNB2P DNB dn_c VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u ; drives the pump switch

* PHASE WINDOW
* Each pulse is compared with itself delayed by 19 inverters, so the window is about 1 ns of
* phase error plus the reset delay. A pulse still high at the end of its delayed copy's rise sets a latch.
* The flag flop takes the latch on the reference edge delayed by about 2 ns, after either pulse has passed
* its window, and the latch is cleared just after that edge.
XIUPTN up_tap up_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; tap for the flag
XIUPTP up_tap up_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; tap for the flag
XIUPW0N up_w0 up_i VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW0P up_w0 up_i VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW1N up_w1 up_w0 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW1P up_w1 up_w0 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW2N up_w2 up_w1 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW2P up_w2 up_w1 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW3N up_w3 up_w2 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW3P up_w3 up_w2 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW4N up_w4 up_w3 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW4P up_w4 up_w3 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW5N up_w5 up_w4 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW5P up_w5 up_w4 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW6N up_w6 up_w5 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW6P up_w6 up_w5 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW7N up_w7 up_w6 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW7P up_w7 up_w6 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW8N up_w8 up_w7 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW8P up_w8 up_w7 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW9N up_w9 up_w8 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW9P up_w9 up_w8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW10N up_w10 up_w9 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW10P up_w10 up_w9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW11N up_w11 up_w10 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW11P up_w11 up_w10 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW12N up_w12 up_w11 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW12P up_w12 up_w11 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW13N up_w13 up_w12 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW13P up_w13 up_w12 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW14N up_w14 up_w13 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW14P up_w14 up_w13 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW15N up_w15 up_w14 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW15P up_w15 up_w14 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW16N up_w16 up_w15 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW16P up_w16 up_w15 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW17N up_w17 up_w16 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW17P up_w17 up_w16 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIUPW18N up_late up_w17 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIUPW18P up_late up_w17 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XNUPSETN0 up_set up_tap nupset_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNUPSETN1 nupset_s0 up_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNUPSETP0 up_set up_tap VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNUPSETP1 up_set up_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNUPL1N0 up_long up_set nupl1_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL1N1 nupl1_s0 up_longb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL1P0 up_long up_set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL1P1 up_long up_longb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL2N0 up_longb up_long nupl2_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL2N1 nupl2_s0 clear VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL2P0 up_longb up_long VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNUPL2P1 up_longb clear VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XFUPSCBN fups_ckb ref_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; local clock
XFUPSCBP fups_ckb ref_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; local clock
XFUPSCIN fups_cki fups_ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; local clock
XFUPSCIP fups_cki fups_ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; local clock
XFUPST1N fups_m fups_ckb up_long VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master input
XFUPST1P fups_m fups_cki up_long VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master input
XFUPSM1N fups_mb fups_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master
XFUPSM1P fups_mb fups_m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; master
XFUPSM2N fups_mf fups_mb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFUPSM2P fups_mf fups_mb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFUPST2N fups_m fups_cki fups_mf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFUPST2P fups_m fups_ckb fups_mf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFUPST3N fups_s fups_cki fups_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave input
XFUPST3P fups_s fups_ckb fups_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave input
XFUPSS1N PH_LATE fups_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave
XFUPSS1P PH_LATE fups_s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; slave
XFUPSS2N fups_sf PH_LATE VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFUPSS2P fups_sf PH_LATE VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFUPST4N fups_s fups_ckb fups_sf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFUPST4P fups_s fups_cki fups_sf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch

XIDNTN dn_tap dn_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; tap for the flag
XIDNTP dn_tap dn_i VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; tap for the flag
XIDNW0N dn_w0 dn_i VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW0P dn_w0 dn_i VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW1N dn_w1 dn_w0 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW1P dn_w1 dn_w0 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW2N dn_w2 dn_w1 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW2P dn_w2 dn_w1 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW3N dn_w3 dn_w2 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW3P dn_w3 dn_w2 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW4N dn_w4 dn_w3 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW4P dn_w4 dn_w3 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW5N dn_w5 dn_w4 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW5P dn_w5 dn_w4 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW6N dn_w6 dn_w5 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW6P dn_w6 dn_w5 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW7N dn_w7 dn_w6 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW7P dn_w7 dn_w6 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW8N dn_w8 dn_w7 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW8P dn_w8 dn_w7 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW9N dn_w9 dn_w8 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW9P dn_w9 dn_w8 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW10N dn_w10 dn_w9 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW10P dn_w10 dn_w9 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW11N dn_w11 dn_w10 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW11P dn_w11 dn_w10 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW12N dn_w12 dn_w11 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW12P dn_w12 dn_w11 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW13N dn_w13 dn_w12 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW13P dn_w13 dn_w12 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW14N dn_w14 dn_w13 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW14P dn_w14 dn_w13 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW15N dn_w15 dn_w14 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW15P dn_w15 dn_w14 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW16N dn_w16 dn_w15 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW16P dn_w16 dn_w15 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW17N dn_w17 dn_w16 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW17P dn_w17 dn_w16 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XIDNW18N dn_late dn_w17 VSS VSS sg13_lv_nmos w=0.5u l=0.25u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; window delay stage
XIDNW18P dn_late dn_w17 VDD VDD sg13_lv_pmos w=1u l=0.25u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; window delay stage
XNDNSETN0 dn_set dn_tap ndnset_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNDNSETN1 ndnset_s0 dn_late VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNDNSETP0 dn_set dn_tap VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNDNSETP1 dn_set dn_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; pulse outlasts the window
XNDNL1N0 dn_long dn_set ndnl1_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL1N1 ndnl1_s0 dn_longb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL1P0 dn_long dn_set VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL1P1 dn_long dn_longb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL2N0 dn_longb dn_long ndnl2_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL2N1 ndnl2_s0 clear VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL2P0 dn_longb dn_long VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XNDNL2P1 dn_longb clear VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; set-dominant latch
XFDNSCBN fdns_ckb ref_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; local clock
XFDNSCBP fdns_ckb ref_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; local clock
XFDNSCIN fdns_cki fdns_ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; local clock
XFDNSCIP fdns_cki fdns_ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; local clock
XFDNST1N fdns_m fdns_ckb dn_long VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master input
XFDNST1P fdns_m fdns_cki dn_long VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master input
XFDNSM1N fdns_mb fdns_m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; master
XFDNSM1P fdns_mb fdns_m VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; master
XFDNSM2N fdns_mf fdns_mb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFDNSM2P fdns_mf fdns_mb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFDNST2N fdns_m fdns_cki fdns_mf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFDNST2P fdns_m fdns_ckb fdns_mf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFDNST3N fdns_s fdns_cki fdns_mb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave input
XFDNST3P fdns_s fdns_ckb fdns_mb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave input
XFDNSS1N PH_EARLY fdns_s VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; slave
XFDNSS1P PH_EARLY fdns_s VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; slave
XFDNSS2N fdns_sf PH_EARLY VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFDNSS2P fdns_sf PH_EARLY VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; weak keeper
XFDNST4N fdns_s fdns_ckb fdns_sf VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch
XFDNST4P fdns_s fdns_cki fdns_sf VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u ; keeper switch

* SAMPLING CLOCK AND CLEAR
XIREFW0N ref_w0 ref_ck VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW0P ref_w0 ref_ck VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW1N ref_w1 ref_w0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW1P ref_w1 ref_w0 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW2N ref_w2 ref_w1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW2P ref_w2 ref_w1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW3N ref_w3 ref_w2 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW3P ref_w3 ref_w2 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW4N ref_w4 ref_w3 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW4P ref_w4 ref_w3 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW5N ref_w5 ref_w4 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW5P ref_w5 ref_w4 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW6N ref_w6 ref_w5 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW6P ref_w6 ref_w5 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW7N ref_w7 ref_w6 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW7P ref_w7 ref_w6 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW8N ref_w8 ref_w7 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW8P ref_w8 ref_w7 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW9N ref_w9 ref_w8 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW9P ref_w9 ref_w8 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW10N ref_w10 ref_w9 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW10P ref_w10 ref_w9 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW11N ref_w11 ref_w10 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW11P ref_w11 ref_w10 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW12N ref_w12 ref_w11 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW12P ref_w12 ref_w11 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW13N ref_late ref_w12 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sampling delay stage, long channel
XIREFW13P ref_late ref_w12 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sampling delay stage, long channel
XIREFW14N ref_w14 ref_late VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; clear follows the sample
XIREFW14P ref_w14 ref_late VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear follows the sample
XIREFW15N ref_clear ref_w14 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; clear follows the sample
XIREFW15P ref_clear ref_w14 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear follows the sample
* clear pulse of three long-channel inverter delays
XICLR0N clear_w0 ref_clear VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sets the clear pulse width
XICLR0P clear_w0 ref_clear VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sets the clear pulse width
XICLR1N clear_w1 clear_w0 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sets the clear pulse width
XICLR1P clear_w1 clear_w0 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sets the clear pulse width
XICLR2N clear_b clear_w1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u ; sets the clear pulse width
XICLR2P clear_b clear_w1 VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; sets the clear pulse width
XNCLRN0 clear ref_clear nclr_s0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear pulse, active low
XNCLRN1 nclr_s0 clear_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear pulse, active low
XNCLRP0 clear ref_clear VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear pulse, active low
XNCLRP1 clear clear_b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u ; clear pulse, active low

.ends pfd
