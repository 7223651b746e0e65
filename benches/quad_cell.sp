Borsix quad alone: 6f0 collector current for a square tail current and quarter-period base drive
.param fin=4e9 ipeak=12m vdrive=0.3 rdrive=100 rload=10
.csparam fin={fin}

vvdd vdd 0 {vdd}

* tail current, square at f0, into each emitter node
* 2 kohm shunts stand in for the pair's output, so neither side ever sees zero current.
iep ep 0 pulse(0 {ipeak} {0.96/fin} 20p 20p {0.5/fin-20p} {1/fin})
ien en 0 pulse(0 {ipeak} {0.46/fin} 20p 20p {0.5/fin-20p} {1/fin})
rep ep 0 2k
ren en 0 2k

* steering, a quarter period after the tail current, from 100 ohm
* 0.3 V does not switch the quad fully, so 4f0 stays near 6f0 here; only 6f0 is judged.
vsp sp 0 sin(0 {vdrive} {fin} 0 0 -90)
vsn sn 0 sin(0 {vdrive} {fin} 0 0 90)
rsp sp bp {rdrive}
rsn sn bn {rdrive}

* collectors on resistors from vdd, currents sensed
vlp vdd lp 0
vln vdd ln 0
rlp lp outp {rload}
rln ln outn {rload}

xquad ep en bp bn outp outn vdd 0 quad

.save i(vlp) i(vln) v(outp) v(outn) v(ep) v(en) v(xquad.qbp) v(xquad.qbn)

* The self-heated HBTs stall the step control without a small shunt on every node.
.option rshunt=1e8 gmin=1e-11
.tran 0.5p 10n 7.5n 0.5p

.control
run
linearize
let ph = 2*pi*fin*time
let id = i(vlp)-i(vln)
let a6 = 2*mean(id*cos(6*ph))
let b6 = 2*mean(id*sin(6*ph))
let a2 = 2*mean(id*cos(2*ph))
let b2 = 2*mean(id*sin(2*ph))
let a4 = 2*mean(id*cos(4*ph))
let b4 = 2*mean(id*sin(4*ph))
let i6_ma = 1000*sqrt(a6^2+b6^2)
let h2_dbc = db(sqrt(a2^2+b2^2)/sqrt(a6^2+b6^2))
let h4_dbc = db(sqrt(a4^2+b4^2)/sqrt(a6^2+b6^2))
let vbc_max = vecmax(v(xquad.qbp)-v(outp))
echo "i6_ma = $&i6_ma"
echo "h2_dbc = $&h2_dbc"
echo "h4_dbc = $&h4_dbc"
echo "vbc_max_v = $&vbc_max"
.endc
.end
