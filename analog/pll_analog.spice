.subckt pll_analog VDD VSS REF CLK_OUT FB CNT BAND0 BAND1 BAND2 BAND3 RATIO0 RATIO1 RATIO2 ICP0 ICP1 ICP2
+ RING_EN PUMP_EN PRESET DIV_RSTB PH_EARLY PH_LATE VC_LOW VC_HIGH

* BLOCKS
xbias VDD VSS IBIAS_VCO IBIAS_CP VMID VREF_LOW VREF_HIGH bias
xcore VDD VSS VCTRL BAND0 BAND1 BAND2 BAND3 RING_EN IBIAS_VCO IBAND_CP OUTP OUTN vco_core
xbuf VDD VSS OUTP OUTN CLK_DIV CLK_OUT vco_buffer
xdiv VDD VSS CLK_DIV RATIO0 RATIO1 RATIO2 DIV_RSTB FB CNT divider
xpfd VDD VSS REF FB DIV_RSTB UP UPB DN DNB PH_EARLY PH_LATE pfd
xcp VDD VSS UP UPB DN DNB ICP0 ICP1 ICP2 PUMP_EN PRESET IBAND_CP IBIAS_CP VMID VREF_LOW VREF_HIGH VCTRL VC_LOW VC_HIGH
+ charge_pump
xlf VCTRL VSS loop_filter

* ESTIMATED WIRE LOADS
* Lengths are from a floorplan with the ring and buffer side by side, the divider and detector
* next to them and the filter capacitors as one block beside the pump, at about 0.1 fF/um.
cw_outp OUTP VSS 10f
cw_outn OUTN VSS 10f
cw_clk_div CLK_DIV VSS 8f
cw_clk_out CLK_OUT VSS 15f
cw_fb FB VSS 12f
cw_cnt CNT VSS 20f
cw_ref REF VSS 15f
cw_up UP VSS 4f
cw_upb UPB VSS 4f
cw_dn DN VSS 4f
cw_dnb DNB VSS 4f
cw_vctrl VCTRL VSS 25f
cw_iband_cp IBAND_CP VSS 15f
cw_ibias_vco IBIAS_VCO VSS 10f
cw_ibias_cp IBIAS_CP VSS 15f
cw_vmid VMID VSS 15f
cw_vref_low VREF_LOW VSS 15f
cw_vref_high VREF_HIGH VSS 15f
cw_ph_early PH_EARLY VSS 10f
cw_ph_late PH_LATE VSS 10f
cw_vc_low VC_LOW VSS 10f
cw_vc_high VC_HIGH VSS 10f
.ends pll_analog
