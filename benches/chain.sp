Borsix chain: 4 GHz LO in, bias search from mid-code, records before and after the search
.include ../circuits/borsix.spice

.param fin=4e9 bal_db=0 bal_deg=0 lo=1
* 0 dBm available from 50 ohm is 0.632 V peak open circuit; lo=0 runs the
* search before the LO arrives
.param lo_open_peak={0.6325*lo}

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* LO from 50 ohm, current sensed at the port
vlo lo_open 0 sin(0 {lo_open_peak} {fin})
rlo lo_open lo_port 50
vsense lo_port rf_in 0
vfin fin_probe 0 {fin}

* 100 MHz clock, rising at 5 ns + k*10 ns, 50 ps edges through 50 ohm
vclk clk_open 0 pulse(0 {vddl} 5n 50p 50p 4.95n 10n)
rclk clk_open clk 50

* reset held low for the first 14 ns, so the first edge of the search is at 15 ns
vrst rst_open 0 pwl(0 0 14n 0 14.05n {vddl})
rrst rst_open rst_n 50

xdut rf_in rf_out_p rf_out_n clk rst_n done code4 code3 code2 code1 code0 vdd vddl 0 borsix bal_db={bal_db} bal_deg={bal_deg}

* 100 ohm differential load
rload rf_out_p rf_out_n 100

.save v(rf_in) i(vsense) v(fin_probe) v(rf_out_p) v(rf_out_n) v(done)
.save v(code0) v(code1) v(code2) v(code3) v(code4) v(vdd) v(vddl) i(vvdd) i(vvddl)
.save v(xdut.inp) v(xdut.inn) v(xdut.cp) v(xdut.cn) v(xdut.xpair.ep) v(xdut.xpair.en)
.save v(xdut.xquad.qbp) v(xdut.xquad.qbn) v(xdut.ep) v(xdut.en) v(xdut.qoutp) v(xdut.qoutn)
.save v(xdut.vbias) v(xdut.vdet) v(xdut.vref) v(xdut.xdetector.vcf)
.save v(xdut.xoutput.c7) v(xdut.xoutput.c8) v(xdut.xoutput.e7_1) v(xdut.xoutput.e8_1) v(xdut.xoutput.b7) v(xdut.xoutput.b8) v(xdut.xoutput.vcas)
.save v(xdut.xquadrature.wp) v(xdut.xquadrature.wn)

* Step. Trapezoidal steps of 2 ps read 6f0 0.25 dB under a 0.5 ps gear run. The
* measured windows (9 to 13 ns, and from 4 ns after done, which rises at 115 ns) run
* near 0.9 ps, and the search between them at up to 4 ps. At 0.85 ps a 19 ns run read
* 6f0 -1.88 dBm, between a 0.5 ps (-1.91) and a 0.25 ps (-1.84) gear run. ngspice
* has no step ceiling that changes with time, so two 125 GHz charges in quadrature,
* switched on 1 ns before the first window and 3 ns before the second, hold the step
* there by their truncation error. They sit on nodes of their own and touch no net
* of the circuit. Each corner of vbrk, 0.5 and 1 ns after a switch-on, is a
* breakpoint, whose first-order step damps the trapezoidal ringing that the change
* of step leaves. Without them 6f0 moved by 0.02 to 0.06 dB at the clock edge inside
* the second window, which read as spurs of -53 to -45 dBc. Any XSPICE device lowers
* trtol to 1, which holds the step near 2 ps everywhere. xtrtol 5 lets the search step
* grow to about 3.4 ps at tt (2.4 ps at xtrtol 3, which cost a fifth more time), and
* the charges' 125 GHz keeps the windows near 0.85 ps at that tolerance. The
* comparator's held differences at slow_hot moved about as far from a 0.9 ps run at
* xtrtol 3 as at 5. At xtrtol 7 the 26 GHz run at slow_hot stopped at a clock edge
* (design notes, Chain bench). With the LO off nothing fast moves but the logic's edges.
.param tstep_max={lo > 0.5 ? 4p : 20p}
.param step_on={lo > 0.5 ? 1 : 0}
bstep_s step_s 0 v={step_on}*(u(time-8n)*u(13.2n-time) + u(time-116n))*sin(2*pi*125e9*time)
bstep_c step_c 0 v={step_on}*(u(time-8n)*u(13.2n-time) + u(time-116n))*cos(2*pi*125e9*time)
cstep_s step_s 0 1p
cstep_c step_c 0 1p
vbrk brk 0 pwl(0 0 8.5n 0 8.51n 1 117n 1 117.01n 0)
rbrk brk 0 1k
* 100 Mohm from every node to ground, as in the cell benches; it moves 6f0 by 0.002 dB.
* KLU and abstol 1e-10 save Newton iterations and move 6f0 by 0.001 dB.
.option method=trap reltol=1e-3 rshunt=1e8 klu abstol=1e-10
.tran 1p 124n 0 {tstep_max}
.control
set num_threads=1
set xtrtol=5
run
write chain.raw
.endc
.end
