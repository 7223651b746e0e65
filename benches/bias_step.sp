Bias settling after an 8-code jump, LO on, self-heating on

.include ../circuits/passives/balun.spice

* Supplies
vsup vdd 0 {vdd}
vlog vddl 0 {vddl}

* Code 12 to code 20 at 100 ns, through kit buffers
.param tjump=100n
vb4 in4 0 pwl(0 0 {tjump} 0 {tjump+20p} {vddl})
vb3 in3 0 pwl(0 {vddl} {tjump} {vddl} {tjump+20p} 0)
vb2 in2 0 dc {vddl}
vb1 in1 0 dc 0
vb0 in0 0 dc 0
xbuf4 code4 in4 vddl 0 sg13g2_buf_1
xbuf3 code3 in3 vddl 0 sg13g2_buf_1
xbuf2 code2 in2 vddl 0 sg13g2_buf_1
xbuf1 code1 in1 vddl 0 sg13g2_buf_1
xbuf0 code0 in0 vddl 0 sg13g2_buf_1

xdac code4 code3 code2 code1 code0 vbias vdd vddl 0 bias_dac

* Pair with its balun, 4 GHz 0 dBm from 50 ohm
vlo lo 0 sin(0 0.632 4g)
rlo lo rf_in 50
xbal rf_in inp inn ct 0 balun
xpair inp inn ct vbias cp cn 0 thg_pair

* Quad emitters held at their dc level; the pair's total current flows in vquad
vcp cp quad 0
vcn cn quad 0
vquad quad 0 1.2

.control
save v(vbias) i(vquad)
tran 5p 195n
* mean pair current over the last four LO periods before each edge
meas tran i_before avg i(vquad) from=99n to=100n
meas tran i_sample avg i(vquad) from=109n to=110n
meas tran i_final avg i(vquad) from=189n to=190n
meas tran v_sample find v(vbias) at=110n
meas tran v_final find v(vbias) at=190n
meas tran v_before find v(vbias) at=100n
let per_code = (i_final - i_before) / 8
let residual_codes = abs(i_final - i_sample) / abs(per_code)
let vbias_residual_codes = abs(v_final - v_sample) / abs((v_final - v_before) / 8)
let pair_ma = -1000 * i_final
echo "residual_codes = $&residual_codes"
echo "vbias_residual_codes = $&vbias_residual_codes"
echo "pair_ma = $&pair_ma"
.endc
.end
