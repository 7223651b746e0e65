* Borsix top level: one channel's multiplier-by-six with its bias search
.include passives/balun.spice
.include passives/quadrature.spice
.include passives/interstage.spice
.include passives/tank.spice

.subckt borsix rf_in rf_out_p rf_out_n clk rst_n done code4 code3 code2 code1 code0 vdd vddl vss
+ bal_db=0 bal_deg=0

* RF path
xbalun rf_in inp inn ct vss balun bal_db={bal_db} bal_deg={bal_deg}
xpair inp inn ct vbias vref vlim cp cn vss thg_pair
xquadrature cp cn ep en bp bn quadrature
xquad ep en bp bn qoutp qoutn vdd vss quad
xinterstage qoutp qoutn vdd interstage
xoutput qoutp qoutn rf_out_p rf_out_n vdd vss cascode_out
xtank rf_out_p rf_out_n vdd tank

* bias loop
xdetector rf_out_p rf_out_n vdet vdd vss peak_det
xcomparator vdet clk_buf sel_a sel_b dout vddl vss samp_comp
xdac code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl vss bias_dac

* kit cells where the logic drives analog nets, at vddl
* Inverters on the code lines save two devices a bit in every simulation step,
* and the DAC takes the inverted bits.
xbuf_clk clk_buf clk vddl vss sg13g2_buf_1
xbuf_sel_a sel_a sel_a_l vddl vss sg13g2_buf_1
xbuf_sel_b sel_b sel_b_l vddl vss sg13g2_buf_1
xinv_code4 code4_n code4 vddl vss sg13g2_inv_1
xinv_code3 code3_n code3 vddl vss sg13g2_inv_1
xinv_code2 code2_n code2 vddl vss sg13g2_inv_1
xinv_code1 code1_n code1 vddl vss sg13g2_inv_1
xinv_code0 code0_n code0 vddl vss sg13g2_inv_1

* search logic
* Bridges switch at half of vddl with 20 ps edges, because XSPICE's 1 ns
* defaults would eat a fifth of the half cycle.
atologic [clk_buf rst_n dout] [clk_d rst_d dout_d] tologic
.model tologic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
asearch [clk_d rst_d dout_d] [code4_d code3_d code2_d code1_d code0_d sel_a_d sel_b_d done_d] searchlogic
.model searchlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search.vvp"] delay=20p
atoanalog [code4_d code3_d code2_d code1_d code0_d sel_a_d sel_b_d done_d] [code4 code3 code2 code1 code0 sel_a_l sel_b_l done] toanalog
.model toanalog dac_bridge out_low=0 out_high={vddl} t_rise=20p t_fall=20p

* wire loads between blocks, 0.2 fF/um over the estimated route lengths
cw_inp inp vss 5f
cw_inn inn vss 5f
cw_cp cp vss 4f
cw_cn cn vss 4f
cw_qoutp qoutp vss 6f
cw_qoutn qoutn vss 6f
cw_out_p rf_out_p vss 8f
cw_out_n rf_out_n vss 8f
cw_vbias vbias vss 10f
cw_vref vref vss 10f
cw_vlim vlim vss 10f
cw_vdet vdet vss 10f
.ends borsix
