Peak detector on the output tank and 100 ohm load at 24 GHz

.include ../circuits/passives/tank.spice
.param amp=1.0 fdrive=24g

* Each corner's 6f0 at the load at the optimum code, from the core bench: the detector must
* hold it inside the comparator's window. Hot corners take slow_hot's level, cold corners at
* low supply slow_cold's and at high supply fast_cold's.
.param level_tt=9.6 level_slow_cold=5.9 level_slow_hot=0.2 level_fast_cold=13.2

vdd vdd 0 {vdd}
blevel levelprobe 0 v = temper > 50 ? {level_slow_hot} : (temper < 0 ? ({vdd} > 2.55 ? {level_fast_cold} : {level_slow_cold}) : {level_tt})
rlevel levelprobe 0 1k

* Differential drive through 200 ohm per side, dc at vdd. The envelope drops in 20 ps at 2 ns
* for the decay measurement.
bsp sp 0 v = {vdd} + {amp}*sin(6.2832*{fdrive}*time)*pwl(time, 0, 1, 2n, 1, 2.02n, 0, 1, 0)
bsn sn 0 v = {vdd} - {amp}*sin(6.2832*{fdrive}*time)*pwl(time, 0, 1, 2n, 1, 2.02n, 0, 1, 0)
rsp sp outp 200
rsn sn outn 200

xtank outp outn vdd tank
rload outp outn 100
xdet outp outn vdet vdd 0 peak_det

* sampler input, switch on-resistance and hold capacitor
rsw vdet vsmp 1.2k
csmp vsmp 0 200f

.control
op
let vce_dc = v(xdet.vcf) - v(vdet)
set vce_max = "$&vce_dc"

* drive for the corner's level at the load, three passes
let level = v(levelprobe)
set target = "$&level"
let first = 1.25*10^((level + 4)/20)
set amp = "$&first"
repeat 3
  alterparam amp = $amp
  reset
  tran 0.5p 3.5n 0
  linearize v(outp) v(outn) v(vdet) v(xdet.vcf)
  let w = 2*pi*24e9
  let vo = v(outp) - v(outn)
  let window = (time gt 1.5n) and (time lt 2n)
  let oc = 2*mean(vo*cos(w*time)*window)/mean(window)
  let os = 2*mean(vo*sin(w*time)*window)/mean(window)
  let pout = 10*log10((oc^2 + os^2)/200/1e-3)
  let vheld = mean(v(vdet)*window)/mean(window)
  let next = $amp*10^(($target - pout)/20)
  echo "drive $amp V, pout $&pout dBm, vdet $&vheld V"
  set amp = "$&next"
  set vdet_level = "$&vheld"
  let vce_run = vecmax(v(xdet.vcf) - v(vdet))
  if vce_run > $vce_max
    set vce_max = "$&vce_run"
  end
end

* decay after the drive drops at 2 ns, from the last run
meas tran vbase avg v(vdet) from=3.3n to=3.5n
let vmark = vheld - (vheld - vbase)*(1 - exp(-1))
meas tran tcross when v(vdet)=$&vmark fall=1 from=2n
let decay = (tcross - 2n)*1e9

echo "level_dbm = $target"
echo "vdet_v = $vdet_level"
echo "vce_max_v = $vce_max"
echo "decay_ns = $&decay"
.endc
.end
