* Pair bias DAC: binary current steering into a series-resistor replica

.subckt bias_dac code4 code3 code2 code1 code0 vbias vdd vddl vss

* Design values
* xrstep (its l) sets the step, about 40 uA x (R + 1/gm) per code.
* xmfix (its w) sets the mid-code level.

* Reference
xmref pref pref vdd vdd sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* 18 kohm sets 40 uA, one code's current through the unit mirror
xrref pref nref vss rppd w=1u l=68u
xqref nref nref vss vss npn13G2 Nx=1

* Mirror, binary branches of the 20u/1u unit (40 uA)
* mid-code level
xmfix vbias pref vdd vdd sg13_hv_pmos w=430u l=1u ad=146p as=146p pd=861u ps=861u
xmu0 d0 pref vdd vdd sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xmu1 d1 pref vdd vdd sg13_hv_pmos w=40u l=1u ad=13.6p as=13.6p pd=80.7u ps=80.7u
xmu2 d2 pref vdd vdd sg13_hv_pmos w=80u l=1u ad=27.2p as=27.2p pd=161u ps=161u
xmu3 d3 pref vdd vdd sg13_hv_pmos w=160u l=1u ad=54.4p as=54.4p pd=321u ps=321u
xmu4 d4 pref vdd vdd sg13_hv_pmos w=320u l=1u ad=109p as=109p pd=641u ps=641u

* Steering switches, 0.1 V drop at each branch's current
xsw0 d0 on0 vbias vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xsw1 d1 on1 vbias vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xsw2 d2 on2 vbias vdd sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xsw3 d3 on3 vbias vdd sg13_hv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xsw4 d4 on4 vbias vdd sg13_hv_pmos w=32u l=0.5u ad=10.9p as=10.9p pd=64.7u ps=64.7u
xdp0 d0 off0 vss vdd sg13_hv_pmos w=2u l=0.5u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xdp1 d1 off1 vss vdd sg13_hv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xdp2 d2 off2 vss vdd sg13_hv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.7u ps=16.7u
xdp3 d3 off3 vss vdd sg13_hv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.7u ps=32.7u
xdp4 d4 off4 vss vdd sg13_hv_pmos w=32u l=0.5u ad=10.9p as=10.9p pd=64.7u ps=64.7u

* Level shifters, one per bit
xls0 code0 on0 off0 vdd vddl vss bias_dac_shift
xls1 code1 on1 off1 vdd vddl vss bias_dac_shift
xls2 code2 on2 off2 vdd vddl vss bias_dac_shift
xls3 code3 on3 off3 vdd vddl vss bias_dac_shift
xls4 code4 on4 off4 vdd vddl vss bias_dac_shift

* Replica
* Diode-connected Nx=2, so its own heating moves vbias by under 0.02 code after
* an 8-code step. A Nx=1 replica lifted to the pair's Vce pulled vbias down by
* 0.15 code over the next 50 ns, which the pair did not need.
xqrep vbias vbias emit vss npn13G2 Nx=2
* step per code
xrstep emit vss vss rppd w=10u l=2u

* Wire loads, 0.2 fF/um Metal3 over the estimated route
cw_pref pref vss 10f
cw_nref nref vss 2f
cw_emit emit vss 4f
cw_vbias vbias vss 30f
cw_d0 d0 vss 6f
cw_d1 d1 vss 6f
cw_d2 d2 vss 6f
cw_d3 d3 vss 6f
cw_d4 d4 vss 6f
.ends bias_dac

* 1.2 V to 2.5 V level shifter: on is low and off is high while code is high
* hv inverters drive the steering gates, so the weak pull-ups of the latch
* only charge an inverter input. The unbuffered latch took 1.1 ns to turn a
* bit off and left a code glitch on every transition.
.subckt bias_dac_shift code on off vdd vddl vss
xmi_n codeb code vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi_p codeb code vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Wide pull-downs, because the hv gates see only vddl
xmn_set set code vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmn_clr clr codeb vss vss sg13_hv_nmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmp_set set clr vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xmp_clr clr set vdd vdd sg13_hv_pmos w=0.6u l=0.45u ad=0.2p as=0.2p pd=1.9u ps=1.9u
xmn_on on clr vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmp_on on clr vdd vdd sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.7u ps=8.7u
xmn_off off set vss vss sg13_hv_nmos w=2u l=0.45u ad=0.68p as=0.68p pd=4.7u ps=4.7u
xmp_off off set vdd vdd sg13_hv_pmos w=4u l=0.45u ad=1.36p as=1.36p pd=8.7u ps=8.7u
cw_codeb codeb vss 2f
cw_set set vss 2f
cw_clr clr vss 2f
cw_on on vss 4f
cw_off off vss 4f
.ends bias_dac_shift
