.subckt vco_buffer VDD VSS OUTP OUTN CLK_DIV CLK_OUT

* TAIL REFERENCE
* about 30 uA, set by the resistor so the tails follow the supply
Xr_reference VDD reference_r VSS rppd w=0.5u l=35u
* diode for the two tails
Xn_reference reference_r reference_r VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* AMPLIFIER A, high while OUTP is above OUTN
* about three times the reference
Xn_a_tail a_tail reference_r VSS VSS sg13_lv_nmos w=3.0u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* about 4 fF on the ring, sized for offset against gate load
Xn_a_diode_side a_mirror OUTP a_tail VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* matches the diode side
Xn_a_out_side a_out OUTN a_tail VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* mirror, a little over minimum length for matching
Xp_a_diode a_mirror a_mirror VDD VDD sg13_lv_pmos w=3.0u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* matches the diode
Xp_a_mirror a_out a_mirror VDD VDD sg13_lv_pmos w=3.0u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* threshold near the middle of the amplifier swing
Xp_a_inv a_inv a_out VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
* threshold near the middle of the amplifier swing
Xn_a_inv a_inv a_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* AMPLIFIER B, the mirror image of amplifier A
* about three times the reference
Xn_b_tail b_tail reference_r VSS VSS sg13_lv_nmos w=3.0u l=0.5u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* about 4 fF on the ring, sized for offset against gate load
Xn_b_diode_side b_mirror OUTN b_tail VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* matches the diode side
Xn_b_out_side b_out OUTP b_tail VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* mirror, a little over minimum length for matching
Xp_b_diode b_mirror b_mirror VDD VDD sg13_lv_pmos w=3.0u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* matches the diode
Xp_b_mirror b_out b_mirror VDD VDD sg13_lv_pmos w=3.0u l=0.18u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* threshold near the middle of the amplifier swing
Xp_b_inv b_inv b_out VDD VDD sg13_lv_pmos w=1.4u l=0.13u ng=1 as=0.406p ad=0.406p ps=3.38u pd=3.38u
* threshold near the middle of the amplifier swing
Xn_b_inv b_inv b_out VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* CROSSING ALIGNMENT
* The weak cross-coupled pair pulls the two paths into antiphase, which averages the slow mirror edge of one amplifier with the fast edge of the other.
* weak against the first inverters
Xp_align_a a_inv b_inv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak against the first inverters
Xn_align_a a_inv b_inv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak against the first inverters
Xp_align_b b_inv a_inv VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak against the first inverters
Xn_align_b b_inv a_inv VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* CLK_OUT DRIVER
* fanout of about three
Xp_out_pre out_pre a_inv VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* fanout of about three
Xn_out_pre out_pre a_inv VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* drives the 100 fF clock net and its wire
Xp_out CLK_OUT out_pre VDD VDD sg13_lv_pmos w=9.0u l=0.13u ng=2 as=1.305p ad=1.305p ps=9.58u pd=9.58u
* drives the 100 fF clock net and its wire
Xn_out CLK_OUT out_pre VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2 as=0.6525p ad=0.6525p ps=5.08u pd=5.08u

* CLK_DIV DRIVER
* same as the CLK_OUT path
Xp_div_pre div_pre b_inv VDD VDD sg13_lv_pmos w=3.0u l=0.13u ng=1 as=0.87p ad=0.87p ps=6.58u pd=6.58u
* same as the CLK_OUT path
Xn_div_pre div_pre b_inv VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* the first divider cell's clock gates
Xp_div CLK_DIV div_pre VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
* the first divider cell's clock gates
Xn_div CLK_DIV div_pre VSS VSS sg13_lv_nmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

.ends
