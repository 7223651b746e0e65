Borsix core: code sweep of the bias with no loop, pair to load, 4 GHz
.include ../circuits/passives/balun.spice
.include ../circuits/passives/quadrature.spice
.include ../circuits/passives/interstage.spice
.include ../circuits/passives/tank.spice

.param fin=4e9 pin=0
* 0 dBm available from 50 ohm is 0.632 V peak open circuit
.param lo_open_peak={0.6325*10**(pin/20)}
* one code every slot, from code 0 after a settling lead
* A one-code step settles in the first half of a 3 ns slot, and the last half is
* measured. Against 4 ns slots the optimum's 6f0 and the harmonics moved by under
* 0.05 dB, the count of maxima not at all, the fitted optimum by about 0.1 code and
* the quarter-period error by under 0.05 degree (slow_hot's flat top went from code
* 15 to 16), and the run is a quarter shorter.
.param tlead=6n tslot=3n

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vfin fin_probe 0 {fin}
vslot slot_probe 0 {tslot}
vlead lead_probe 0 {tlead}

* LO from 50 ohm through the balun
vlo lo_open 0 sin(0 {lo_open_peak} {fin})
rlo lo_open rf_in 50
xbal rf_in inp inn ct 0 balun bal_db=0 bal_deg=0

* code counter: bit k toggles every 2^k slots, 20 ps edges through kit inverters
vb0 in0 0 pulse(0 {vddl} {tlead+tslot} 20p 20p {tslot-20p} {2*tslot})
vb1 in1 0 pulse(0 {vddl} {tlead+2*tslot} 20p 20p {2*tslot-20p} {4*tslot})
vb2 in2 0 pulse(0 {vddl} {tlead+4*tslot} 20p 20p {4*tslot-20p} {8*tslot})
vb3 in3 0 pulse(0 {vddl} {tlead+8*tslot} 20p 20p {8*tslot-20p} {16*tslot})
vb4 in4 0 pulse(0 {vddl} {tlead+16*tslot} 20p 20p {16*tslot-20p} {32*tslot})
xinv0 code0_n in0 vddl 0 sg13g2_inv_1
xinv1 code1_n in1 vddl 0 sg13g2_inv_1
xinv2 code2_n in2 vddl 0 sg13g2_inv_1
xinv3 code3_n in3 vddl 0 sg13g2_inv_1
xinv4 code4_n in4 vddl 0 sg13g2_inv_1
xdac code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl 0 bias_dac

* core, the pair's collector currents sensed
xpair inp inn ct vbias vref vlim cpx cnx 0 thg_pair
vicp cpx cp 0
vicn cnx cn 0
xnet cp cn ep en bp bn quadrature
xquad ep en bp bn outp outn vdd 0 quad
xint outp outn vdd interstage
xcas outp outn rf_out_p rf_out_n vdd 0 cascode_out
xtank rf_out_p rf_out_n vdd tank
xdet rf_out_p rf_out_n vdet vdd 0 peak_det
rload rf_out_p rf_out_n 100

.save v(in0) v(in1) v(in2) v(in3) v(in4) v(fin_probe) v(slot_probe) v(lead_probe) v(rf_out_p) v(rf_out_n) v(outp) v(outn)
.save i(vicp) i(vicn) v(xquad.qbp) v(xquad.qbn) v(inp) v(inn) v(cp) v(cn) v(vdet) v(vbias) v(vref)

* trapezoidal at 2 ps, as in the chain
.option method=trap reltol=1e-3
.tran 1p {tlead+32*tslot} 0 2p
.control
set num_threads=1
run
write core.raw
.endc
.end
