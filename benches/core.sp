Borsix core: pair, quadrature network, quad and interstage at 4 GHz, 0 dBm
.include ../circuits/passives/balun.spice
.include ../circuits/passives/quadrature.spice
.include ../circuits/passives/interstage.spice
.include ../circuits/passives/tank.spice

.param fin=4e9 vbias_set=1.15
* 0 dBm available from 50 ohm is 0.632 V peak open circuit
.param lo_open_peak=0.6325
* quarter-period reference: base drive per ampere of collector current
.param rdelay=40

vvdd vdd 0 {vdd}
vvdd2 vdd2 0 {vdd}

* LO from 50 ohm through the balun
vlo lo_open 0 sin(0 {lo_open_peak} {fin})
rlo lo_open rf_in 50
xbal rf_in binp binn ct 0 balun bal_db=0 bal_deg=0
vsinp binp inp 0
vsinn binn inn 0

* bias DAC stand-in, 500 ohm source
vbs vbs 0 {vbias_set}
rbs vbs vbias 500

* core under test, collector currents sensed between pair and network
xpair inp inn ct vbias cpx cnx 0 thg_pair
vicp cpx cp 0
vicn cnx cn 0
xnet cp cn ep en bp bn quadrature
xquad ep en bp bn outp outn vdd 0 quad
xint outp outn vdd interstage

* cascode, output tank and load
xcas outp outn rfp rfn vdd 0 cascode_out
xtank rfp rfn vdd tank
rload rfp rfn 100

* reference copy with the steering driven through an ideal quarter-period delay
rlo2 lo_open rf_in2 50
xbal2 rf_in2 inp2 inn2 ct2 0 balun bal_db=0 bal_deg=0
rbs2 vbs vbias2 500
xpair2 inp2 inn2 ct2 vbias2 cpx2 cnx2 0 thg_pair
vicp2 cpx2 cp2 0
vicn2 cnx2 cn2 0
rtail2p cp2 ep2 10
rtail2n cn2 en2 10
edp dp 0 cp2 ep2 {rdelay/10}
edn dn 0 cn2 en2 {rdelay/10}
rdsp dp dps 50
rdsn dn dns 50
xdlp dps bp2 delayline
xdln dns bn2 delayline
rdtp bp2 0 50
rdtn bn2 0 50
xquad2 ep2 en2 bp2 bn2 outp2 outn2 vdd2 0 quad
xint2 outp2 outn2 vdd2 interstage
xcas2 outp2 outn2 rfp2 rfn2 vdd2 0 cascode_out
xtank2 rfp2 rfn2 vdd2 tank
rload2 rfp2 rfn2 100

* lumped 50 ohm line, twenty sections of 3.125 ps, cutoff near 100 GHz
.subckt delayline a b
.param lsec={50*0.25/fin/20} csec={0.25/fin/20/50}
l1 a n1 {lsec/2}
c1 n1 0 {csec}
l2 n1 n2 {lsec}
c2 n2 0 {csec}
l3 n2 n3 {lsec}
c3 n3 0 {csec}
l4 n3 n4 {lsec}
c4 n4 0 {csec}
l5 n4 n5 {lsec}
c5 n5 0 {csec}
l6 n5 n6 {lsec}
c6 n6 0 {csec}
l7 n6 n7 {lsec}
c7 n7 0 {csec}
l8 n7 n8 {lsec}
c8 n8 0 {csec}
l9 n8 n9 {lsec}
c9 n9 0 {csec}
l10 n9 n10 {lsec}
c10 n10 0 {csec}
l11 n10 n11 {lsec}
c11 n11 0 {csec}
l12 n11 n12 {lsec}
c12 n12 0 {csec}
l13 n12 n13 {lsec}
c13 n13 0 {csec}
l14 n13 n14 {lsec}
c14 n14 0 {csec}
l15 n14 n15 {lsec}
c15 n15 0 {csec}
l16 n15 n16 {lsec}
c16 n16 0 {csec}
l17 n16 n17 {lsec}
c17 n17 0 {csec}
l18 n17 n18 {lsec}
c18 n18 0 {csec}
l19 n18 n19 {lsec}
c19 n19 0 {csec}
l20 n19 n20 {lsec}
c20 n20 0 {csec}
l21 n20 b {lsec/2}
.ends delayline

.save v(outp) v(outn) v(outp2) v(outn2) i(vicp) i(vicn) i(vvdd)
.save v(inp) v(inn) i(vsinp) v(rfp) v(rfn) v(rfp2) v(rfn2) v(cp) v(cn) v(ep) v(en) v(bp) v(bn)
.save v(xquad.qbp) v(xquad.qbn) v(xpair.tail) v(vbias) v(ct)
.save v(xquad2.qbp) v(xquad2.qbn) i(vicp2) i(vicn2) v(inp2) v(inn2)

* The self-heated HBTs stall the step control without a small shunt on every node.
.option rshunt=1e8 gmin=1e-11
.tran 1p 26n 10n 1p

.control
run
linearize
let period = 1/4e9
let ph = 2*pi*4e9*time

* harmonics of the differential voltage at the cascode input
let vd = v(outp)-v(outn)
let vd2 = v(outp2)-v(outn2)
let a = vector(9)
let b = vector(9)
let h = vector(9)
let n = 1
while n < 9
  let a[n] = 2*mean(vd*cos(n*ph))
  let b[n] = 2*mean(vd*sin(n*ph))
  let h[n] = sqrt(a[n]^2+b[n]^2)
  let n = n + 1
end
let a6r = 2*mean(vd2*cos(6*ph))
let b6r = 2*mean(vd2*sin(6*ph))
let h6r = sqrt(a6r^2+b6r^2)
let h1_dbc = db(h[1]/h[6])
let h2_dbc = db(h[2]/h[6])
let h3_dbc = db(h[3]/h[6])
let h4_dbc = db(h[4]/h[6])
let h5_dbc = db(h[5]/h[6])
let h7_dbc = db(h[7]/h[6])
let h8_dbc = db(h[8]/h[6])
let h6_dbv = db(h[6])
let h6_vs_delay_db = db(h[6]/h6r)

* 6f0 into the 100 ohm load
let vrf = v(rfp)-v(rfn)
let a6l = 2*mean(vrf*cos(6*ph))
let b6l = 2*mean(vrf*sin(6*ph))
let pload6_dbm = 10*log10((a6l^2+b6l^2)/200*1000)

* quad base crossings against the pair current crossings
let icd = i(vicp)-i(vicn)
let vqb = v(xquad.qbp)-v(xquad.qbn)
let err_r = 0
let err_f = 0
let k = 20
while k < 36
  meas tran t_ir when icd=0 rise=$&k
  meas tran t_br when vqb=0 cross=1 td=t_ir
  meas tran t_if when icd=0 fall=$&k
  meas tran t_bf when vqb=0 cross=1 td=t_if
  let err_r = err_r + ((t_br-t_ir)/period - 0.25)*360/16
  let err_f = err_f + ((t_bf-t_if)/period - 0.25)*360/16
  let k = k + 1
end
let err_r = abs(err_r)
let err_f = abs(err_f)
let quarter_error_deg = (err_r+err_f+abs(err_r-err_f))/2

* pair input impedance, differential, fundamental
let vind = v(inp)-v(inn)
let iin = i(vsinp)
let av = 2*mean(vind*cos(ph))
let bv = 2*mean(vind*sin(ph))
let ai = 2*mean(iin*cos(ph))
let bi = 2*mean(iin*sin(ph))
let den = ai^2+bi^2
let zin_re = (av*ai+bv*bi)/den
let zin_im = (av*bi-bv*ai)/den

* dc operating point over the window
let idd_ma = -1000*mean(i(vvdd))
let ipair_ma = 1000*mean(i(vicp)+i(vicn))
let vce_q1 = mean(v(cp)-v(xpair.tail))
let vce_q3 = mean(v(outp)-v(ep))
let vce_q5 = mean(v(outn)-v(en))
let vtail = mean(v(xpair.tail))
let vbc_q1_max = vecmax(v(inp)-v(cp))
let vbc_q3_max = vecmax(v(xquad.qbp)-v(outp))
let vbc_q4_max = vecmax(v(xquad.qbn)-v(outn))
let vce_peak = vecmax(v(outp)-v(ep))
let vbe_rev_q1 = vecmax(v(xpair.tail)-v(inp))
let vbe_rev_q3 = vecmax(v(ep)-v(xquad.qbp))
let ie_q1_ma = 1000*mean(-i(vicp))/2

echo "h2_dbc = $&h2_dbc"
echo "h4_dbc = $&h4_dbc"
echo "h8_dbc = $&h8_dbc"
echo "h6_dbv = $&h6_dbv"
echo "quarter_error_deg = $&quarter_error_deg"
echo "h6_vs_delay_db = $&h6_vs_delay_db"
echo "pload6_dbm = $&pload6_dbm"
echo "h1_dbc = $&h1_dbc"
echo "h3_dbc = $&h3_dbc"
echo "h5_dbc = $&h5_dbc"
echo "h7_dbc = $&h7_dbc"
echo "err_rise_deg = $&err_r"
echo "err_fall_deg = $&err_f"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
echo "ipair_ma = $&ipair_ma"
echo "vce_q1_v = $&vce_q1"
echo "vce_q3_v = $&vce_q3"
echo "vce_q5_v = $&vce_q5"
echo "vtail_v = $&vtail"
echo "vbc_q1_max_v = $&vbc_q1_max"
echo "vbc_q3_max_v = $&vbc_q3_max"
echo "vbc_q4_max_v = $&vbc_q4_max"
echo "vce_peak_v = $&vce_peak"
echo "vbe_rev_q1_v = $&vbe_rev_q1"
echo "vbe_rev_q3_v = $&vbe_rev_q3"
echo "ic_q1_per_emitter_ma = $&ie_q1_ma"
echo "idd_ma = $&idd_ma"
.endc
.end
