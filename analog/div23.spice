.subckt div23 VDD VSS CLK MODB_IN MODB_OUT P OUT RSTB

* COUNT FLOP, count' = not(count or modulus and P), held high in reset
* swallow branch, wide to charge count_x through a four-high stack within half a cycle
Xp_count_modulus count_n2 modulus VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* swallow branch, wide for the stack
Xp_count_program count_n2 P VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* toggle input, wide for the stack
Xp_count_feedback count_n3 count count_n2 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* clock next to the output node keeps stack charge off it
Xp_count_clock count_x CLK count_n3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* toggle pull-down, also holds count_x low in reset
Xn_count_feedback count_x count VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* swallow pull-down, two high
Xn_count_modulus count_x modulus count_n4 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* swallow pull-down, two high
Xn_count_program count_n4 P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* Reset cuts the precharge and pulls count_y low, which sets count whether CLK runs or stands still.
* switch on the supply side, twice the clock device so the precharge keeps its speed
Xp_count_release count_n7 rst VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u
* precharge within the low half of a 1.5 GHz clock
Xp_count_precharge count_y CLK count_n7 VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* pulls count_y low in reset, static only
Xn_count_set count_y rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* evaluate, two high
Xn_count_evaluate count_y count_x count_n5 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* evaluate, two high
Xn_count_evaluate_clock count_n5 CLK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* output pull-up drives count_b and its own stage 1
Xp_count_out count count_y VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* output pull-down, two high
Xn_count_out count count_y count_n6 VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* output pull-down, two high
Xn_count_out_clock count_n6 CLK VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* MODULUS FLOP, modulus' = modulus in and count
* three-high pull-up
Xp_modulus_input modulus_n1 MODB_IN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* three-high pull-up
Xp_modulus_count modulus_n2 count_b modulus_n1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* clock next to the output node
Xp_modulus_clock modulus_x CLK modulus_n2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.435p ad=0.435p ps=3.58u pd=3.58u
* NOR pull-down, clears modulus_x in reset since MODB_IN is then inactive
Xn_modulus_input modulus_x MODB_IN VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* NOR pull-down
Xn_modulus_count modulus_x count_b VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* same as the count flop
Xp_modulus_precharge modulus_y CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* reset hold, static only
Xp_modulus_hold modulus_y RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* evaluate, two high
Xn_modulus_evaluate modulus_y modulus_x modulus_n3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* evaluate, two high
Xn_modulus_evaluate_clock modulus_n3 CLK VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* drives the swallow gates and the modulus inverter
Xp_modulus_out modulus modulus_y VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* output pull-down, two high
Xn_modulus_out modulus modulus_y modulus_n4 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* output pull-down, two high
Xn_modulus_out_clock modulus_n4 CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* holds modulus low while CLK stands still in reset
Xn_modulus_clear modulus rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* OUTPUTS
* count_b feeds two stage-1 gates and the output inverter
Xp_count_b count_b count VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* half the PMOS for a mid-rail threshold
Xn_count_b count_b count VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
* drives the next cell's eight clock gates
Xp_output OUT count_b VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* half the PMOS for a mid-rail threshold
Xn_output OUT count_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* modulus out to the previous cell's stage 1
Xp_modulus_b MODB_OUT modulus VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* half the PMOS for a mid-rail threshold
Xn_modulus_b MODB_OUT modulus VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

* RESET
* static signal, minimum size
Xp_rst rst RSTB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* turns the precharge switch on quickly at release
Xn_rst rst RSTB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u

.ends
