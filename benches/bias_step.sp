Bias settling after an 8-code jump, LO on, self-heating on

.include ../circuits/passives/balun.spice

* supplies
vsup vdd 0 {vdd}
vlog vddl 0 {vddl}

* code 23 to code 31 at 100 ns, on the upper slope of the maximum, through the
* kit inverters of the top level
.param tjump=100n
vb4 in4 0 dc {vddl}
vb3 in3 0 pwl(0 0 {tjump} 0 {tjump+20p} {vddl})
vb2 in2 0 dc {vddl}
vb1 in1 0 dc {vddl}
vb0 in0 0 dc {vddl}
xinv4 code4_n in4 vddl 0 sg13g2_inv_1
xinv3 code3_n in3 vddl 0 sg13g2_inv_1
xinv2 code2_n in2 vddl 0 sg13g2_inv_1
xinv1 code1_n in1 vddl 0 sg13g2_inv_1
xinv0 code0_n in0 vddl 0 sg13g2_inv_1

xdac code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl 0 bias_dac

* pair with its balun, 4 GHz 0 dBm from 50 ohm
vlo lo 0 sin(0 0.6325 4g)
rlo lo rf_in 50
xbal rf_in inp inn ct 0 balun
xpair inp inn ct vbias vref vlim cp cn 0 thg_pair

* quad emitters held at their dc level, the pair's currents sensed
vcp cp 0 1.45
vcn cn 0 1.45

.control
set num_threads=1
save v(vbias) i(vcp) i(vcn)
* 2 ps steps: at 5 ps 3f0 read 0.6% under a 1 ps run at tt, and that error moved with small
* changes of the DAC by as much as the row's whole limit (0.04 to 0.10 code). At 2 ps 3f0
* reads within 0.15% of 1 ps, and the residual within 0.001 code.
tran 2p 195n 90n 2p
linearize
* 3f0 of the differential current over four periods before each edge; the
* pair's own heating moves it as much as the bias does
let ph = 2*pi*4e9*time
let id = i(vcp) - i(vcn)
let w1 = (time ge 99n) and (time lt 100n)
let w2 = (time ge 109n) and (time lt 110n)
let w3 = (time ge 189n) and (time lt 190n)
let a1 = mean(id*cos(3*ph)*w1)/mean(w1)
let b1 = mean(id*sin(3*ph)*w1)/mean(w1)
let a2 = mean(id*cos(3*ph)*w2)/mean(w2)
let b2 = mean(id*sin(3*ph)*w2)/mean(w2)
let a3 = mean(id*cos(3*ph)*w3)/mean(w3)
let b3 = mean(id*sin(3*ph)*w3)/mean(w3)
let before = 2*sqrt(a1^2+b1^2)
let sample = 2*sqrt(a2^2+b2^2)
let final = 2*sqrt(a3^2+b3^2)
let per_code = (final - before) / 8
let residual_codes = abs(final - sample) / abs(per_code)
meas tran v_sample find v(vbias) at=110n
meas tran v_final find v(vbias) at=190n
meas tran v_before find v(vbias) at=100n
let vbias_residual_codes = abs(v_final - v_sample) / abs((v_final - v_before) / 8)
let i3_before_ma = 1000 * before
let i3_final_ma = 1000 * final
echo "residual_codes = $&residual_codes"
echo "vbias_residual_codes = $&vbias_residual_codes"
echo "i3_before_ma = $&i3_before_ma"
echo "i3_final_ma = $&i3_final_ma"
.endc
.end
