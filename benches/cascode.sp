Output stage: interstage, cascode, output tank, 100 ohm load and detector at 6f0

.include ../circuits/passives/interstage.spice
.include ../circuits/passives/tank.spice
.include comparator_load.spice

* Drive. Each corner's 6f0 at the cascode input, as the core bench reads it at the
* optimum code, plus 3 dB for the input power and the band edges. The bench sets the
* quad's 6f0 collector current from the stage's small-signal transimpedance at 24 GHz,
* so the drive follows the real load at each corner. Hot corners take slow_hot's level,
* cold corners at low supply slow_cold's and at high supply fast_cold's.
.param level_tt=-5.0 level_slow_cold=-8.2 level_slow_hot=-13.7 level_fast_cold=-1.2
.param margin_db=3
.param f0=4g
.param h2=5.0 h4=0.63 h8=0.35
.param iquad=4.2m
.param amp=0

vdd vdd 0 {vdd}
blevel levelprobe 0 v = {margin_db} + (temper > 50 ? {level_slow_hot} : (temper < 0 ? ({vdd} > 2.55 ? {level_fast_cold} : {level_slow_cold}) : {level_tt}))
rlevel levelprobe 0 1k

* output stage supply, with the tank's share sensed apart from the bias
vddc vddc 0 {vdd}
vtank vddc vddt 0

* Quad collectors: each sinks its share of the pair current plus the mixing
* products, through its own collector capacitance and output resistance. 30 fF a side is the
* extracted quad's output capacitance at 4.2 mA per emitter node (11.8 fF differential at tt)
* with the top level's 6 fF route estimate.
bqp outp 0 i = {iquad} + {amp}*(sin(12*pi*{f0}*time) + {h2}*sin(4*pi*{f0}*time)
+ + {h4}*sin(8*pi*{f0}*time) + {h8}*sin(16*pi*{f0}*time)) * min(time/50p, 1)
bqn outn 0 i = {iquad} - {amp}*(sin(12*pi*{f0}*time) + {h2}*sin(4*pi*{f0}*time)
+ + {h4}*sin(8*pi*{f0}*time) + {h8}*sin(16*pi*{f0}*time)) * min(time/50p, 1)
iacq outn outp dc 0 ac 1
rqp outp vdd 20k
rqn outn vdd 20k
cqp outp 0 30f
cqn outn 0 30f

xint outp outn vdd interstage
xcas outp outn rfp rfn vddc 0 cascode_out
xtank rfp rfn vddt tank
rload rfp rfn 100
xdet rfp rfn vdet vdd 0 peak_det

* comparator load, switches closed (comparator_load.spice)
vgsw gsw 0 {vddl}
xload vdet gsw comparator_load

.save v(levelprobe) v(outp) v(outn) v(rfp) v(rfn) v(vdet) i(vddc) i(vtank)
.save v(xcas.c7) v(xcas.c8) v(xcas.e7_1) v(xcas.e8_1)

.control
set num_threads=1

* bias
op
let drive_dbv = v(levelprobe)
set drive = "$&drive_dbv"
let ibias_ma = -1000*(i(vddc) + i(vtank))
let iside_ma = 500*i(vtank)
let vce7_dc = v(xcas.c7) - v(xcas.e7_1)
let vce9_dc = v(rfp) - v(xcas.c7)
echo "iside_ma = $&iside_ma"
echo "ibias_ma = $&ibias_ma"
echo "vce7_op_v = $&vce7_dc"
echo "vce9_op_v = $&vce9_dc"

* drive for the level at the cascode input, from the transimpedance at 24 GHz
ac lin 1 24g 24g
let zin = mag(v(outp) - v(outn))
let nominal_amp = 10^($drive/20)/zin
let drive_ma = 1000*nominal_amp
echo "drive_level_dbv = $drive"
echo "drive_ma = $&drive_ma"
set nominal = "$&nominal_amp"

* band edges, small signal
ac lin 3 22g 26g
let zt = mag(v(rfp) - v(rfn))
let band_22_db = db(zt[0]/zt[1])
let band_26_db = db(zt[2]/zt[1])
let band_loss_db = -vecmin(db(zt/zt[1]))
let zt24_ohm = zt[1]
echo "zt24_ohm = $&zt24_ohm"
echo "band_22_db = $&band_22_db"
echo "band_26_db = $&band_26_db"
echo "band_loss_db = $&band_loss_db"

* drive at a tenth, nominal and 3 dB above
foreach scale 0.1 1 1.4125
  let level = $nominal*$scale
  set level = "$&level"
  alterparam amp = $level
  reset
  tran 0.5p 3n 0 0.5p
  linearize v(outp) v(outn) v(rfp) v(rfn) v(vdet) v(xcas.c7) v(xcas.c8) v(xcas.e7_1) v(xcas.e8_1) i(vtank)
  let window = time ge 2.5n
  let ph = 2*pi*4e9*time
  let vi = v(outp) - v(outn)
  let vo = v(rfp) - v(rfn)
  let ci = 2*mean(vi*cos(6*ph)*window)/mean(window)
  let si = 2*mean(vi*sin(6*ph)*window)/mean(window)
  let co = 2*mean(vo*cos(6*ph)*window)/mean(window)
  let so = 2*mean(vo*sin(6*ph)*window)/mean(window)
  let pout = 10*log10((co^2 + so^2)/200/1e-3)
  let vin6 = sqrt(ci^2 + si^2)
  let gain = db(sqrt(co^2 + so^2)/$level)
  echo "drive $scale: pout $&pout dBm, vin6 $&vin6 V, transimpedance $&gain dB ohm"
  if $scale = 0.1
    set gain_small = "$&gain"
  end
  if $scale = 1.4125
    set gain_high = "$&gain"
  end
  if $scale = 1
    set gain_nominal = "$&gain"
    let h6_dbv = db(vin6)
    let iside_drive = 500*mean(i(vtank)*window)/mean(window)
    let vdet_nominal = mean(v(vdet)*window)/mean(window)

    * device voltages
    let vce7 = v(xcas.c7) - v(xcas.e7_1)
    let vce8 = v(xcas.c8) - v(xcas.e8_1)
    let vce9 = v(rfp) - v(xcas.c7)
    let vce10 = v(rfn) - v(xcas.c8)
    let vce_peak = max(max(vecmax(vce7*window), vecmax(vce8*window)), max(vecmax(vce9*window), vecmax(vce10*window)))
    let m7 = mean(vce7*window)/mean(window)
    let m8 = mean(vce8*window)/mean(window)
    let m9 = mean(vce9*window)/mean(window)
    let m10 = mean(vce10*window)/mean(window)
    let vce_mean_min = min(min(m7, m8), min(m9, m10))
    let vce_mean_max = max(max(m7, m8), max(m9, m10))

    * harmonics at the load against 6f0
    let rej = vector(9)
    let rej_worst = 100
    let n = 1
    while n < 9
      let cn = 2*mean(vo*cos(n*ph)*window)/mean(window)
      let sn = 2*mean(vo*sin(n*ph)*window)/mean(window)
      let rej[n] = 10*log10((co^2 + so^2)/(cn^2 + sn^2))
      if n ne 6
        let rej_worst = min(rej_worst, rej[n])
      end
      let n = n + 1
    end
    let rej2 = rej[2]
    let rej4 = rej[4]
    let rej8 = rej[8]

    echo "pout_nominal_dbm = $&pout"
    echo "h6_in_dbv = $&h6_dbv"
    echo "iside_drive_ma = $&iside_drive"
    echo "vce_peak_max_v = $&vce_peak"
    echo "vce_mean_min_v = $&vce_mean_min"
    echo "vce_mean_max_v = $&vce_mean_max"
    echo "vdet_v = $&vdet_nominal"
    echo "rej_2f0_dbc = $&rej2"
    echo "rej_4f0_dbc = $&rej4"
    echo "rej_8f0_dbc = $&rej8"
    echo "rej_worst_dbc = $&rej_worst"
  end
end

let compression_db = $gain_small - $gain_nominal
let compression_3db_db = $gain_small - $gain_high
echo "gain_small_dbohm = $gain_small"
echo "compression_db = $&compression_db"
echo "compression_3db_db = $&compression_3db_db"
.endc
.end
