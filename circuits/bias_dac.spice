* Pair bias: vref, the sources' line vlim, and vbias stepped by an NMOS current DAC
.subckt bias_dac code4_n code3_n code2_n code1_n code0_n vbias vref vlim vdd vddl vss

* vref leg
* One Vbe plus a poly drop, so the pair's sources keep their headroom over temperature.
xrtop_ref vdd vref vss rppd w=1u l=16u
xrs_ref vref dref vss rppd w=1u l=3.85u
xqref dref dref vss vss npn13G2 Nx=1
xcref vref vss cap_cmim w=40u l=40u

* vbias leg, a copy of the vref leg with the DAC sinking from its top
* A smaller top resistor carries the DAC's mid-scale current, so vbias meets
* vref near mid-code at every corner.
xrtop_bias vdd vbias vss rppd w=1u l=11.0u
xrs_bias vbias dbias vss rppd w=1u l=3.85u
xqbias dbias dbias vss vss npn13G2 Nx=1

* DAC reference, 16 LSB
* Every sink is a copy of one 1u/1u unit, because narrow devices do not scale with width.
* 59 um sets the code step: 6f0 is flattest per code at slow_cold, where 60 um left its
* curvature 0.1% under what the comparator resolves, and 59 um lifts it 3.5%.
xrdac vdd ndac vss rppd w=1u l=59u
xmdac ndac ndac vss vss sg13_lv_nmos w=1u l=1u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* binary sinks, switched at vddl
* A high input turns its branch off: the kit inverters between the logic and
* these gates make vbias rise with the code.
xmi0 s0 ndac vss vss sg13_lv_nmos w=1u l=1u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi1 s1 ndac vss vss sg13_lv_nmos w=1u l=1u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2 s2 ndac vss vss sg13_lv_nmos w=1u l=1u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi3 s3 ndac vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi4 s4 ndac vss vss sg13_lv_nmos w=1u l=1u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* hv switches, because vbias sits above the lv rating
xmsw0 vbias code0_n s0 vss sg13_hv_nmos w=1u l=0.45u m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw1 vbias code1_n s1 vss sg13_hv_nmos w=1u l=0.45u m=2 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw2 vbias code2_n s2 vss sg13_hv_nmos w=1u l=0.45u m=4 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw3 vbias code3_n s3 vss sg13_hv_nmos w=1u l=0.45u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsw4 vbias code4_n s4 vss sg13_hv_nmos w=1u l=0.45u m=16 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* source line for the pair, 1:4 against each side's source
* The reference is one whole 50 um finger like the sources' own, because a 10 um
* finger gives 30 % less current at the same gate voltage. Its leg carries 1 mA for that.
xrlim vdd vlim vss rppd w=1u l=34.2u m=5
xmlim vlim vlim slim vss sg13_lv_nmos w=50u l=0.5u ad=17p as=17p pd=100.7u ps=100.7u
xrslim slim vss vss rsil w=1u l=14u m=5
xclim vlim vss cap_cmim w=30u l=30u

* wire loads, 0.2 fF/um Metal3 over the estimated route
cw_vref vref vss 20f
cw_vbias vbias vss 30f
cw_vlim vlim vss 20f
cw_ndac ndac vss 10f
cw_dref dref vss 2f
cw_dbias dbias vss 2f
.ends bias_dac
