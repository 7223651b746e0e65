* quad: switching quad, self-mixes the pair current
.subckt quad ep en bp bn outp outn vdd vss

* switching devices
* Nx=2 matches the pair, so each device averages under 2 mA per emitter
xq3 outp qbp ep vss npn13G2 Nx=2
xq4 outn qbn ep vss npn13G2 Nx=2
xq5 outn qbp en vss npn13G2 Nx=2
xq6 outp qbn en vss npn13G2 Nx=2

* base coupling
* 1 pF, ten times the base load so the steering loses little
xcbp bp qbp cap_cmim w=26u l=26u
xcbn bn qbn cap_cmim w=26u l=26u

* base bias, 0.37 V under vdd
* like rppd strips, so the drop tracks vdd over corners at about 0.5 mA
xrtop vdd vqb vss rppd w=2u l=5.4u
xrbot vqb vss vss rppd w=1u l=16.1u
xcqb vqb vss cap_cmim w=30u l=30u
* 2 kohm keeps the bias corner near 80 MHz with C_b
xrbp vqb qbp vss rppd w=1u l=7.5u
xrbn vqb qbn vss rppd w=1u l=7.5u

* wire loads, 0.2 fF/um Metal3 over 10 to 20 um routes
cw_ep ep vss 3f
cw_en en vss 3f
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_qbp qbp vss 3f
cw_qbn qbn vss 3f
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_vqb vqb vss 2f
.ends quad
