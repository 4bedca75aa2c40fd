.subckt loop_filter VCTRL VSS

* ZERO RESISTOR
* R_f = 13 kohm, 1 um wide rppd, 50.3 um long (about 50 squares plus the two heads)
XRF VCTRL ZERO VSS rppd w=1u l=50.3u b=0

* INTEGRATING CAPACITOR
* C1 = 51 pF as seven 69.7 um squares of 7.3 pF each, all in parallel
XC1A ZERO VSS cap_cmim w=69.7u l=69.7u
XC1B ZERO VSS cap_cmim w=69.7u l=69.7u
XC1C ZERO VSS cap_cmim w=69.7u l=69.7u
XC1D ZERO VSS cap_cmim w=69.7u l=69.7u
XC1E ZERO VSS cap_cmim w=69.7u l=69.7u
XC1F ZERO VSS cap_cmim w=69.7u l=69.7u
XC1G ZERO VSS cap_cmim w=69.7u l=69.7u

* RIPPLE CAPACITOR
* C2 = 2 pF, one 36.5 um square
XC2 VCTRL VSS cap_cmim w=36.5u l=36.5u
.ends loop_filter
