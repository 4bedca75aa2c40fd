.subckt divider VDD VSS CLK_DIV RATIO0 RATIO1 RATIO2 DIV_RSTB FB CNT

* RESET BUFFER
* static signal, small
Xp_reset_in reset DIV_RSTB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* static signal, small
Xn_reset_in reset DIV_RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* drives three cells, four gates and the last cell's modulus input
Xp_reset_out reset_b reset VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
* half the PMOS
Xn_reset_out reset_b reset VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u

* CELLS
Xcell0 VDD VSS CLK_DIV modulus_b1 modulus_b0 program0 clock1 reset_b div23
Xcell1 VDD VSS clock1 modulus_b2 modulus_b1 program1 clock2 reset_b div23
* The last cell swallows whenever its program bit is set, so its modulus input is active while counting.
* Reset makes it inactive, which clears the modulus flops of all three cells.
Xcell2 VDD VSS clock2 reset modulus_b2 program2 divided reset_b div23

* RATIO RETIMING
* Masters are open while FB is low and slaves while it is high, and both are open in reset, so a ratio set before release holds from the first cycle.
* drives FB inverter and one NAND
Xp_divided_b divided_b divided VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.232p ad=0.232p ps=2.18u pd=2.18u
* half the PMOS
Xn_divided_b divided_b divided VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* NAND for the master latches
Xp_master_enable_a master_enable divided VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* NAND, reset side
Xp_master_enable_b master_enable reset_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* two high
Xn_master_enable_a master_enable divided master_enable_n VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* two high
Xn_master_enable_b master_enable_n reset_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* complement for the pass gates
Xp_master_enable_inv master_enable_b master_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_master_enable_inv master_enable_b master_enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* NAND for the slave latches
Xp_slave_enable_a slave_enable divided_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* NAND, reset side
Xp_slave_enable_b slave_enable reset_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* two high
Xn_slave_enable_a slave_enable divided_b slave_enable_n VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* two high
Xn_slave_enable_b slave_enable_n reset_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* complement for the pass gates
Xp_slave_enable_inv slave_enable_b slave_enable VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_slave_enable_inv slave_enable_b slave_enable VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* ratio bit 0
* pass gate, small
Xn_master_pass0 master0 master_enable RATIO0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_master_pass0 master0 master_enable_b RATIO0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives the next latch
Xp_master_inv0 master_b0 master0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_master_inv0 master_b0 master0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_master_keep0 master_keep_p0 master_b0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_master_keep_enable0 master0 master_enable master_keep_p0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_master_keep_enable0 master0 master_enable_b master_keep_n0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_master_keep0 master_keep_n0 master_b0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* pass gate, small
Xn_slave_pass0 slave0 slave_enable master_b0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_slave_pass0 slave0 slave_enable_b master_b0 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives two cell gates
Xp_slave_inv0 program0 slave0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_slave_inv0 program0 slave0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_slave_keep0 slave_keep_p0 program0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_slave_keep_enable0 slave0 slave_enable slave_keep_p0 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_slave_keep_enable0 slave0 slave_enable_b slave_keep_n0 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_slave_keep0 slave_keep_n0 program0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ratio bit 1
* pass gate, small
Xn_master_pass1 master1 master_enable RATIO1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_master_pass1 master1 master_enable_b RATIO1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives the next latch
Xp_master_inv1 master_b1 master1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_master_inv1 master_b1 master1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_master_keep1 master_keep_p1 master_b1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_master_keep_enable1 master1 master_enable master_keep_p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_master_keep_enable1 master1 master_enable_b master_keep_n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_master_keep1 master_keep_n1 master_b1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* pass gate, small
Xn_slave_pass1 slave1 slave_enable master_b1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_slave_pass1 slave1 slave_enable_b master_b1 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives two cell gates
Xp_slave_inv1 program1 slave1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_slave_inv1 program1 slave1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_slave_keep1 slave_keep_p1 program1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_slave_keep_enable1 slave1 slave_enable slave_keep_p1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_slave_keep_enable1 slave1 slave_enable_b slave_keep_n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_slave_keep1 slave_keep_n1 program1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* ratio bit 2
* pass gate, small
Xn_master_pass2 master2 master_enable RATIO2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_master_pass2 master2 master_enable_b RATIO2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives the next latch
Xp_master_inv2 master_b2 master2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_master_inv2 master_b2 master2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_master_keep2 master_keep_p2 master_b2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_master_keep_enable2 master2 master_enable master_keep_p2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_master_keep_enable2 master2 master_enable_b master_keep_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_master_keep2 master_keep_n2 master_b2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* pass gate, small
Xn_slave_pass2 slave2 slave_enable master_b2 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* pass gate, small
Xp_slave_pass2 slave2 slave_enable_b master_b2 VDD sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u
* drives two cell gates
Xp_slave_inv2 program2 slave2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_slave_inv2 program2 slave2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* weak keeper
Xp_slave_keep2 slave_keep_p2 program2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xp_slave_keep_enable2 slave2 slave_enable slave_keep_p2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* keeper off while open
Xn_slave_keep_enable2 slave2 slave_enable_b slave_keep_n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* weak keeper
Xn_slave_keep2 slave_keep_n2 program2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.0435p ad=0.0435p ps=0.88u pd=0.88u

* OUTPUTS
* drives the PFD, logic and wire
Xp_fb FB divided_b VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* half the PMOS
Xn_fb FB divided_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
* keeps the port load off the last cell's clock
Xp_count_b count_b clock2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
* half the PMOS
Xn_count_b count_b clock2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* drives the logic and wire
Xp_cnt CNT count_b VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
* half the PMOS
Xn_cnt CNT count_b VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.ends
