Calibration loop: search, bias DAC and sampled comparator

.include ../circuits/passives/balun.spice

* Supplies
vsup vdd 0 {vdd}
vlog vddl 0 {vddl}

* 100 MHz clock and reset through kit buffers
vclk clk_src 0 pulse(0 {vddl} 1n 20p 20p 4.98n 10n)
vrst rst_src 0 pwl(0 0 20n 0 20.02n {vddl})
xbuf_clk clk clk_src vddl 0 sg13g2_buf_1
xbuf_rst rst_n rst_src vddl 0 sg13g2_buf_1

* Search logic in Icarus
* dout returns through a kit inverter, undone by the ~ on the logic input.
xinv_dout dout_n dout vddl 0 sg13g2_inv_1
atologic [clk rst_n dout_n] [clk_d rst_n_d dout_n_d] tologic
.model tologic adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=20p fall_delay=20p
asearch [clk_d rst_n_d ~dout_n_d] [code4_d code3_d code2_d code1_d code0_d sel_a_d sel_b_d done_d] searchlogic
.model searchlogic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/search.vvp"] delay=20p
atoanalog [code4_d code3_d code2_d code1_d code0_d sel_a_d sel_b_d done_d] [code4_l code3_l code2_l code1_l code0_l sel_a_l sel_b_l done] toanalog
.model toanalog dac_bridge out_low=0 out_high={vddl} t_rise=20p t_fall=20p
xbuf_c4 code4 code4_l vddl 0 sg13g2_buf_1
xbuf_c3 code3 code3_l vddl 0 sg13g2_buf_1
xbuf_c2 code2 code2_l vddl 0 sg13g2_buf_1
xbuf_c1 code1 code1_l vddl 0 sg13g2_buf_1
xbuf_c0 code0 code0_l vddl 0 sg13g2_buf_1
xbuf_sa sel_a sel_a_l vddl 0 sg13g2_buf_1
xbuf_sb sel_b sel_b_l vddl 0 sg13g2_buf_1

* Bias DAC into the pair, which has no LO drive here
xdac code4 code3 code2 code1 code0 vbias vdd vddl 0 bias_dac
xpair inp inn ct vbias cp cn 0 thg_pair
xbal rf_in inp inn ct 0 balun
rsource rf_in 0 50
vcollp cp 0 1.2
vcolln cn 0 1.2

* RF path and detector stand-in, 0.15 to 0.35 V with its maximum at vpeak
* vpeak lies 0.3 of a step above code 21 (tt), so codes 21 and 22 are both
* within one code of it.
.param vpeak=0.9729 width=0.05
bdet det_src 0 v=0.15 + 0.2*exp(-((v(vbias) - vpeak)/width)**2)
rdet det_src vdet 1k
cdet vdet 0 0.3p

xcomp vdet clk sel_a sel_b dout vddl 0 samp_comp

.control
save v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vbias) v(vdet) v(dout) v(clk) v(sel_a) v(sel_b)
tran 20p 150n
meas tran t_done when v(done)=0.6 rise=1
let cycles_to_done = (t_done - 20n) / 10n
meas tran b4 find v(code4) at=148n
meas tran b3 find v(code3) at=148n
meas tran b2 find v(code2) at=148n
meas tran b1 find v(code1) at=148n
meas tran b0 find v(code0) at=148n
let final_code = 16*(b4 gt 0.6) + 8*(b3 gt 0.6) + 4*(b2 gt 0.6) + 2*(b1 gt 0.6) + (b0 gt 0.6)
let code_error = abs(final_code - 21.3)
echo "cycles_to_done = $&cycles_to_done"
echo "final_code = $&final_code"
echo "code_error = $&code_error"
foreach t 25n 35n 45n 55n 65n 75n 85n 95n 105n 115n 125n
  meas tran c4 find v(code4) at=$t
  meas tran c3 find v(code3) at=$t
  meas tran c2 find v(code2) at=$t
  meas tran c1 find v(code1) at=$t
  meas tran c0 find v(code0) at=$t
  meas tran vb find v(vbias) at=$t
  meas tran vd find v(vdet) at=$t
  meas tran dd find v(dout) at=$t
  let c = 16*(c4 gt 0.6) + 8*(c3 gt 0.6) + 4*(c2 gt 0.6) + 2*(c1 gt 0.6) + (c0 gt 0.6)
  echo "at $t code $&c vbias $&vb vdet $&vd dout $&dd"
end
.endc
.end
