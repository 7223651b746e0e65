Peak detector on the output tank and 100 ohm load at 24 GHz

.include ../circuits/passives/tank.spice
.include comparator_load.spice
.param amp=1.0 fdrive=24g

* Each corner's 6f0 at the load at the optimum code, from the core bench. Hot corners take
* slow_hot's level, cold corners at low supply slow_cold's and at high supply fast_cold's.
.param level_tt=9.6 level_slow_cold=5.9 level_slow_hot=0.2 level_fast_cold=13.2

* slow_hot's 6f0 at the 26 GHz band edge, the lowest level that the detector serves. The other
* corners read 100 and skip the runs there.
.param level_edge=-6.4

vdd vdd 0 {vdd}
blevel levelprobe 0 v = temper > 50 ? {level_slow_hot} : (temper < 0 ? ({vdd} > 2.55 ? {level_fast_cold} : {level_slow_cold}) : {level_tt})
rlevel levelprobe 0 1k
bedge edgeprobe 0 v = temper > 50 ? {level_edge} : 100
redge edgeprobe 0 1k

* Differential drive through 200 ohm per side, dc at vdd. The envelope drops in 20 ps at 2 ns
* for the decay measurement.
bsp sp 0 v = {vdd} + {amp}*sin(6.2832*{fdrive}*time)*pwl(time, 0, 1, 2n, 1, 2.02n, 0, 1, 0)
bsn sn 0 v = {vdd} - {amp}*sin(6.2832*{fdrive}*time)*pwl(time, 0, 1, 2n, 1, 2.02n, 0, 1, 0)
rsp sp outp 200
rsn sn outn 200

xtank outp outn vdd tank
rload outp outn 100
xdet outp outn vdet vdd 0 peak_det

* comparator load, switches closed (comparator_load.spice)
vgsw gsw 0 {vddl}
xload vdet gsw comparator_load

.control
set num_threads=1
op
let vce_dc = v(xdet.vcf) - v(vdet)
set vce_max = "$&vce_dc"
let vrest = v(vdet)
set vrest = "$&vrest"
let edge = v(edgeprobe)
set edge = "$&edge"

* drive for the corner's level at the load, three passes
let level = v(levelprobe)
set target = "$&level"
let first = 1.25*10^((level + 4)/20)
set amp = "$&first"
repeat 3
  alterparam amp = $amp
  reset
  tran 0.5p 3.5n 0
  linearize v(outp) v(outn) v(vdet) v(xdet.vcf) v(xdet.b11) v(xdet.b12)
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

* follower junctions in the last run, start-up included
let driven = time lt 2n
let vbc = max(v(xdet.b11), v(xdet.b12)) - v(xdet.vcf)
let vber = v(vdet) - min(v(xdet.b11), v(xdet.b12))
let vbc_max = vecmax(vbc*driven - 9*(1 - driven))
let vber_max = vecmax(vber*driven - 9*(1 - driven))
set vbc_max = "$&vbc_max"
set vber_max = "$&vber_max"

* decay after the drive drops at 2 ns, from the last run
* The end point is vdet at rest from the operating point, because the comparator's 1.5 pF keeps vdet
* above rest until after the run ends.
let vmark = vheld - (vheld - $vrest)*(1 - exp(-1))
meas tran tcross when v(vdet)=$&vmark fall=1 from=2n
let decay = (tcross - 2n)*1e9
set decay = "$&decay"

* slope from runs 0.5 dB either side of the level, and of the band edge at slow_hot
let lo = $target - 0.5
let hi = $target + 0.5
set runs = ( "$&lo" "$&hi" )
if $edge < 50
  let elo = $edge - 0.5
  let ehi = $edge + 0.5
  set runs = ( $runs "$&elo" "$edge" "$&ehi" )
end
set pouts = ( )
set vdets = ( )
foreach run $runs
  let a = $amp*10^(($run - $target)/20)
  set arun = "$&a"
  alterparam amp = $arun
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
  echo "drive $arun V, pout $&pout dBm, vdet $&vheld V"
  set pouts = ( $pouts "$&pout" )
  set vdets = ( $vdets "$&vheld" )
  let vce_run = vecmax(v(xdet.vcf) - v(vdet))
  if vce_run > $vce_max
    set vce_max = "$&vce_run"
  end
end
let slope = 1000*(($vdets[2]) - ($vdets[1]))/(($pouts[2]) - ($pouts[1]))

echo "level_dbm = $target"
echo "vdet_v = $vdet_level"
echo "vdet_rest_v = $vrest"
echo "vce_max_v = $vce_max"
echo "vbc_max_v = $vbc_max"
echo "vbe_rev_max_v = $vber_max"
echo "decay_ns = $decay"
echo "slope_mv_db = $&slope"
if $edge < 50
  let slope_edge = 1000*(($vdets[5]) - ($vdets[3]))/(($pouts[5]) - ($pouts[3]))
  echo "edge_dbm = $edge"
  echo "vdet_edge_v = $vdets[4]"
  echo "slope_edge_mv_db = $&slope_edge"
end
.endc
.end
