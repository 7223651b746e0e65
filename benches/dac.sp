Bias DAC code sweep

* supplies
vsup vdd 0 {vdd}
vlog vddl 0 {vddl}

* code bits through kit inverters at vddl, as in the top level
vbit0 bit0 0 dc 0
vbit1 bit1 0 dc 0
vbit2 bit2 0 dc 0
vbit3 bit3 0 dc 0
vbit4 bit4 0 dc 0
bin0 in0 0 v=v(vddl)*v(bit0)
bin1 in1 0 v=v(vddl)*v(bit1)
bin2 in2 0 v=v(vddl)*v(bit2)
bin3 in3 0 v=v(vddl)*v(bit3)
bin4 in4 0 v=v(vddl)*v(bit4)
xinv0 code0_n in0 vddl 0 sg13g2_inv_1
xinv1 code1_n in1 vddl 0 sg13g2_inv_1
xinv2 code2_n in2 vddl 0 sg13g2_inv_1
xinv3 code3_n in3 vddl 0 sg13g2_inv_1
xinv4 code4_n in4 vddl 0 sg13g2_inv_1

.include ../circuits/passives/balun.spice

xdut code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl 0 bias_dac

* real load: the pair through the balun's secondary, LO port terminated
xpair inp inn ct vbias vref vlim cp cn 0 thg_pair
xbal rf_in inp inn ct 0 balun
rsource rf_in 0 50
* quad emitters held at their dc level
vcoll cp 0 1.4
vcolln cn 0 1.4

.control
let level = vector(32)
let info = vector(3)
let code = 0
while code < 32
  alter vbit0 dc = $&code % 2
  alter vbit1 dc = floor($&code / 2) % 2
  alter vbit2 dc = floor($&code / 4) % 2
  alter vbit3 dc = floor($&code / 8) % 2
  alter vbit4 dc = floor($&code / 16) % 2
  op
  let level[code] = v(vbias) - v(vref)
  if code eq 0
    let info[0] = v(vref)
    let info[1] = v(vlim)
    let info[2] = -1000*(i(vcoll)+i(vcolln))
  end
  let code = code + 1
end

let code = 0
while code < 32
  let value = 1000*level[code]
  if code < 10
    echo "offset_c0$&code = $&value"
  else
    echo "offset_c$&code = $&value"
  end
  let code = code + 1
end

let steps = level[1,31] - level[0,30]
let step_min_mv = 1000 * vecmin(steps)
let step_max_mv = 1000 * vecmax(steps)
let step_ratio = vecmax(steps) / vecmin(steps)
let mid_offset_mv = 500 * (level[15] + level[16])
let vref_v = info[0]
let vlim_v = info[1]
let pair_ma = info[2]
echo "vref_v = $&vref_v"
echo "vlim_v = $&vlim_v"
echo "pair_ma = $&pair_ma"
echo "mid_offset_mv = $&mid_offset_mv"
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_ratio = $&step_ratio"
.endc
.end
