Borsix quad drive: the core at a held code, the steering against the pair's current
.include ../circuits/passives/balun.spice
.include ../circuits/passives/quadrature.spice
.include ../circuits/passives/interstage.spice
.include ../circuits/passives/tank.spice

.param fin=4e9 pin=0 code=15
* 0 dBm available from 50 ohm is 0.632 V peak open circuit
.param lo_open_peak={0.6325*10**(pin/20)}
* the last 12 periods are measured, after 7 ns for the tanks and the self-heating
.param tstop=10n periods=12

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vfin fin_probe 0 {fin}
vstop stop_probe 0 {tstop}
vperiods periods_probe 0 {periods}

* LO from 50 ohm through the balun
vlo lo_open 0 sin(0 {lo_open_peak} {fin})
rlo lo_open rf_in 50
xbal rf_in inp inn ct 0 balun bal_db=0 bal_deg=0

* held code through kit inverters, as the chain drives the DAC
vb0 in0 0 {vddl*(floor(code)-2*floor(code/2))}
vb1 in1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vb2 in2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vb3 in3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vb4 in4 0 {vddl*(floor(code/16)-2*floor(code/32))}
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

.save v(fin_probe) v(stop_probe) v(periods_probe) v(rf_out_p) v(rf_out_n) v(outp) v(outn)
.save i(vicp) i(vicn) v(xquad.qbp) v(xquad.qbn) v(inp) v(inn) v(cp) v(cn) v(ep) v(en) v(vref)

* trapezoidal at 1 ps, so the steering's phase reads to a fraction of a picosecond
.option method=trap reltol=1e-3
.tran 1p {tstop} 0 1p
.control
set num_threads=1
run
write quad.raw
.endc
.end
