Bias DAC code sweep

* Supplies
vsup vdd 0 {vdd}
vlog vddl 0 {vddl}

* Code bits through kit buffers at vddl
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
xbuf0 code0 in0 vddl 0 sg13g2_buf_1
xbuf1 code1 in1 vddl 0 sg13g2_buf_1
xbuf2 code2 in2 vddl 0 sg13g2_buf_1
xbuf3 code3 in3 vddl 0 sg13g2_buf_1
xbuf4 code4 in4 vddl 0 sg13g2_buf_1

.include ../circuits/passives/balun.spice

xdut code4 code3 code2 code1 code0 vbias vdd vddl 0 bias_dac

* Real load: the pair through the balun's secondary, LO port terminated
xpair inp inn ct vbias cp cn 0 thg_pair
xbal rf_in inp inn ct 0 balun
rsource rf_in 0 50
* Quad emitters held at their dc level
vcoll cp 0 1.2
vcolln cn 0 1.2

.control
let level = vector(32)
let code = 0
while code < 32
  alter vbit0 dc = $&code % 2
  alter vbit1 dc = floor($&code / 2) % 2
  alter vbit2 dc = floor($&code / 4) % 2
  alter vbit3 dc = floor($&code / 8) % 2
  alter vbit4 dc = floor($&code / 16) % 2
  op
  let level[code] = v(vbias)
  let code = code + 1
end

let code = 0
while code < 32
  let value = level[code]
  if code < 10
    echo "vbias_c0$&code = $&value"
  else
    echo "vbias_c$&code = $&value"
  end
  let code = code + 1
end

let steps = level[1,31] - level[0,30]
let step_min_mv = 1000 * vecmin(steps)
let step_max_mv = 1000 * vecmax(steps)
let step_ratio = vecmax(steps) / vecmin(steps)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"
echo "step_ratio = $&step_ratio"
.endc
.end
