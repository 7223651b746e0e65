* quad: switching quad, self-mixes the pair current
.subckt quad ep en bp bn outp outn vdd vss

* switching devices, two Nx=1 units each as drawn
* Nx=2 in all matches the pair, so each device averages under 2 mA per emitter
xq3a outp qbp ep vss npn13G2 Nx=1
xq3b outp qbp ep vss npn13G2 Nx=1
xq4a outn qbn ep vss npn13G2 Nx=1
xq4b outn qbn ep vss npn13G2 Nx=1
xq5a outn qbp en vss npn13G2 Nx=1
xq5b outn qbp en vss npn13G2 Nx=1
xq6a outp qbn en vss npn13G2 Nx=1
xq6b outp qbn en vss npn13G2 Nx=1

* base coupling
* 1 pF, ten times the base load so the steering loses little
xcbp bp qbp cap_cmim w=26u l=26u
xcbn bn qbn cap_cmim w=26u l=26u

* base bias, 0.2 V under vdd
* The pair's collectors sit one quad Vbe under this, and at slow_cold they need the headroom.
* rppd strips, so the drop tracks vdd over corners at about 0.5 mA (400 ohm over 4.6 kohm)
xrtop vdd vqb vss rppd w=2u l=2.82u
xrbot vqb vss vss rppd w=1u l=17.63u
xcqb vqb vss cap_cmim w=30u l=30u
* 2 kohm keeps the bias corner near 80 MHz with C_b
xrbp vqb qbp vss rppd w=1u l=7.5u
xrbn vqb qbn vss rppd w=1u l=7.5u
.ends quad
