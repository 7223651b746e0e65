* thg_pair: third-harmonic transconductance pair
.subckt thg_pair inp inn ct vbias cp cn vss

* pair
* Nx=2 keeps the upper current clipping within reach of 0 dBm at about 6 mA per side
xq1 cp inp tail vss npn13G2 Nx=2
xq2 cn inn tail vss npn13G2 Nx=2

* tail and base bias
* about 8 ohm, so the shared tail stays near 0.1 V at 13 mA
xrt tail vss vss rsil w=10u l=10u
* about 1 kohm, lowers Vbe as the rectified base current grows with drive
xrb vbias ct vss rppd w=1u l=3.5u
* centre tap decoupling, 0.6 pF
xcct ct vss cap_cmim w=20u l=20u

* wire loads, 0.2 fF/um Metal3 over 10 to 30 um routes
cw_inp inp vss 4f
cw_inn inn vss 4f
cw_cp cp vss 6f
cw_cn cn vss 6f
cw_tail tail vss 4f
cw_ct ct vss 2f
cw_vbias vbias vss 2f
.ends thg_pair
