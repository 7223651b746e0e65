* Sampled comparator: two held detector readings into a PMOS-input StrongARM

.subckt samp_comp vdet clk sel_a sel_b dout vddl vss

* Switch drivers
* Both paths have the same NAND, NOR and inverter, so the switches open with
* equal edges and their charge injection cancels.
xnand_a and_an sel_a vddl vddl vss samp_comp_nand
xinv_and_a and_a and_an vddl vss samp_comp_inv
xnor_a gate_an and_a vss vddl vss samp_comp_nor
xinv_a gate_a gate_an vddl vss samp_comp_inv
xnand_b and_bn sel_b clk vddl vss samp_comp_nand
xinv_and_b and_b and_bn vddl vss samp_comp_inv
xnor_b gate_bn and_b vss vddl vss samp_comp_nor
xinv_b gate_b gate_bn vddl vss samp_comp_inv

* Sampling switches and hold capacitors
* 2u/0.13u gives 0.21 ns (tt) to 0.34 ns (slow_cold) with cmim plus the latch gate
xsw_a vdet gate_a hold_a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_b vdet gate_b hold_b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xch_a hold_a vss cap_cmim w=8.2u l=8.2u
xch_b hold_b vss cap_cmim w=8.2u l=8.2u

* Strobe, about 0.45 ns after the falling clock edge
* The latch evaluates only while sel_b is high. It is back in reset before the
* edge that opens the A switch, because its reset edge would otherwise kick
* the floating A hold capacitor through the input pair's gate. The NOR with
* the clock closes the delay gate's 0.35 ns window after each rising edge.
xdelay strobe_d clk vddl vss sg13g2_dlygate4sd3_1
xnor_s strobe_p strobe_d clk vddl vss samp_comp_nor
xnand_s strobe_n strobe_p sel_b vddl vss samp_comp_nand

* StrongARM, reset low while strobe_n is high
* The input pair's sources sit on vddl with no tail device. A clocked tail
* bootstraps the floating holds at the strobe, and a current-source tail
* follows the gates and couples B's switch charge into the held A reading.
* 16u/1.5u keeps the pair's own offset near 0.65 mV sigma, 90 uA each at tt
xm_in_a side_a hold_a vddl vddl sg13_lv_pmos w=16u l=1.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xm_in_b side_b hold_b vddl vddl sg13_lv_pmos w=16u l=1.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
* Latch pairs at twice the minimum length, because the input pair gives little
* gain ahead of them and their mismatch dominates the offset
xm_up_a out_a out_b side_a vddl sg13_lv_pmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_up_b out_b out_a side_b vddl sg13_lv_pmos w=4u l=0.26u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_dn_a out_a out_b vss vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_dn_b out_b out_a vss vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_rs_a side_a strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_rs_b side_b strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_ro_a out_a strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xm_ro_b out_b strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* Output latch
* The larger hold_b starves side_b, so out_a rises and sets the latch.
* Equal inverters isolate the latch core from the SR latch, whose load
* depends on its state and would otherwise favour the previous decision.
xinv_sa set_n out_a vddl vss samp_comp_inv
xinv_sb reset_n out_b vddl vss samp_comp_inv
xnand_q q set_n qn vddl vss samp_comp_nand
xnand_qn qn reset_n q vddl vss samp_comp_nand
xinv_q1 qb1 q vddl vss samp_comp_inv
xinv_q2 dout qb1 vddl vss samp_comp_inv2

* Wire loads, 0.2 fF/um Metal2 over the estimated route
cw_and_an and_an vss 1f
cw_and_bn and_bn vss 1f
cw_and_a and_a vss 1f
cw_and_b and_b vss 1f
cw_gate_an gate_an vss 1f
cw_gate_bn gate_bn vss 1f
cw_gate_a gate_a vss 3f
cw_gate_b gate_b vss 3f
cw_hold_a hold_a vss 4f
cw_hold_b hold_b vss 4f
cw_strobe_d strobe_d vss 1f
cw_strobe_p strobe_p vss 1f
cw_strobe strobe_n vss 6f
cw_side_a side_a vss 2f
cw_side_b side_b vss 2f
cw_out_a out_a vss 2f
cw_out_b out_b vss 2f
cw_set_n set_n vss 1f
cw_reset_n reset_n vss 1f
cw_q q vss 1f
cw_qn qn vss 1f
cw_qb1 qb1 vss 1f
cw_dout dout vss 4f
.ends samp_comp

.subckt samp_comp_inv y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmp y a vddl vddl sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
.ends samp_comp_inv

* Output driver for the logic input and its wiring
.subckt samp_comp_inv2 y a vddl vss
xmn y a vss vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5p as=0.5p pd=3.64u ps=3.64u
xmp y a vddl vddl sg13_lv_pmos w=2.24u l=0.13u ad=0.76p as=0.76p pd=5.16u ps=5.16u
.ends samp_comp_inv2

.subckt samp_comp_nand y a b vddl vss
xmn1 y a mid vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5p as=0.5p pd=3.64u ps=3.64u
xmn2 mid b vss vss sg13_lv_nmos w=1.48u l=0.13u ad=0.5p as=0.5p pd=3.64u ps=3.64u
xmp1 y a vddl vddl sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
xmp2 y b vddl vddl sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
cw_mid mid vss 0.5f
.ends samp_comp_nand

.subckt samp_comp_nor y a b vddl vss
xmn1 y a vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmn2 y b vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmp1 y a mid vddl sg13_lv_pmos w=2.24u l=0.13u ad=0.76p as=0.76p pd=5.16u ps=5.16u
xmp2 mid b vddl vddl sg13_lv_pmos w=2.24u l=0.13u ad=0.76p as=0.76p pd=5.16u ps=5.16u
cw_mid mid vss 0.5f
.ends samp_comp_nor
