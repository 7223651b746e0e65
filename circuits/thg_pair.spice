* thg_pair: third-harmonic pair, each side a current-steering pair over its own source
.subckt thg_pair inp inn ct vbias vref vlim cp cn vss

* side p: signal, catch (collector crossed to cn) and source
* Unit Nx=1 devices in pairs, so the layout can draw them ABBA with their own mismatch.
xq1a cp inp ep vss npn13G2 Nx=1
xq1b cp inp ep vss npn13G2 Nx=1
xq1ca cn vref ep vss npn13G2 Nx=1
xq1cb cn vref ep vss npn13G2 Nx=1
* NMOS source, under 0.12 V of saturation voltage at 4.2 mA, so it holds at slow_cold
xms1 ep vlim sp vss sg13_lv_nmos w=200u l=0.5u ng=4 ad=38p as=53p pd=202u ps=302u
xrs1 sp vss vss rsil w=4u l=2u

* side n
xq2a cn inn en vss npn13G2 Nx=1
xq2b cn inn en vss npn13G2 Nx=1
xq2ca cp vref en vss npn13G2 Nx=1
xq2cb cp vref en vss npn13G2 Nx=1
xms2 en vlim sn vss sg13_lv_nmos w=200u l=0.5u ng=4 ad=38p as=53p pd=202u ps=302u
xrs2 sn vss vss rsil w=4u l=2u

* drive clamp
* Antiparallel diodes hold the differential drive near one Vbe, so the duty
* sensitivity moves less over input power.
xqd1 inp inp inn vss npn13G2 Nx=1
xqd2 inn inn inp vss npn13G2 Nx=1

* base bias
xrb vbias ct vss rppd w=1u l=2u
xcct ct vss cap_cmim w=20u l=20u
.ends thg_pair
