.subckt loop_filter VCTRL VSS

* ZERO RESISTOR
* R_f = 9.22 kohm, 1 um wide rppd, 35.6 um long, 0.829 times R_vi (1 um by 43 um in the core) at every corner
XRF VCTRL ZERO VSS rppd w=1u l=35.6u b=0

* INTEGRATING CAPACITOR
* C1 = 60.6 pF as eight 71 um squares of 7.57 pF each, all in parallel, for a zero at 285 kHz
XC1A ZERO VSS cap_cmim w=71u l=71u
XC1B ZERO VSS cap_cmim w=71u l=71u
XC1C ZERO VSS cap_cmim w=71u l=71u
XC1D ZERO VSS cap_cmim w=71u l=71u
XC1E ZERO VSS cap_cmim w=71u l=71u
XC1F ZERO VSS cap_cmim w=71u l=71u
XC1G ZERO VSS cap_cmim w=71u l=71u
XC1H ZERO VSS cap_cmim w=71u l=71u

* RIPPLE CAPACITOR
* C2 = 2.07 pF, one 37.1 um square; with about 0.35 pF of pump, comparators, core and wire on VCTRL, C1/C2 is 25
XC2 VCTRL VSS cap_cmim w=37.1u l=37.1u
.ends loop_filter
