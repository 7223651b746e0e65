* Differential cascode output stage at 6f0

.subckt cascode_out inp inn outp outn vdd vss

* input coupling
xcinp inp b7 cap_cmim w=16u l=16u
xcinn inn b8 cap_cmim w=16u l=16u

* bias stack
* One branch of about 1 mA sets the mirror and the cascode bases. Q7's current follows the reference
* current, and the cascode bases sit about 360 ohm from ac ground at dc.
xrtop vdd vcas vss rppd w=2u l=3.74u
xccas vcas vss cap_cmim w=25u l=25u
xrmid vcas vbb vss rppd w=2u l=8.2u
xcvbb vbb vss cap_cmim w=25u l=25u
xqref vbb bref eref vss npn13G2 Nx=1
xreref eref vss vss rppd w=4.3u l=1u
xrbref vbb bref vss rppd w=1u l=36u       $ ten base feeds, so the mirror keeps its ratio as beta moves
xrb7 vbb b7 vss rppd w=1u l=3.6u
xrb8 vbb b8 vss rppd w=1u l=3.6u

* transconductors, eight Nx=1 units a side as drawn, 1.3 mA per unit at typical
* Each unit has its own eighth of the 75 um degeneration strip, which ballasts it against
* its neighbours' heating; the eight in parallel equal the single strip.
xq7_1 c7 b7 e7_1 vss npn13G2 Nx=1
xq7_2 c7 b7 e7_2 vss npn13G2 Nx=1
xq7_3 c7 b7 e7_3 vss npn13G2 Nx=1
xq7_4 c7 b7 e7_4 vss npn13G2 Nx=1
xq7_5 c7 b7 e7_5 vss npn13G2 Nx=1
xq7_6 c7 b7 e7_6 vss npn13G2 Nx=1
xq7_7 c7 b7 e7_7 vss npn13G2 Nx=1
xq7_8 c7 b7 e7_8 vss npn13G2 Nx=1
xre7_1 e7_1 vss vss rppd w=9.375u l=1u
xre7_2 e7_2 vss vss rppd w=9.375u l=1u
xre7_3 e7_3 vss vss rppd w=9.375u l=1u
xre7_4 e7_4 vss vss rppd w=9.375u l=1u
xre7_5 e7_5 vss vss rppd w=9.375u l=1u
xre7_6 e7_6 vss vss rppd w=9.375u l=1u
xre7_7 e7_7 vss vss rppd w=9.375u l=1u
xre7_8 e7_8 vss vss rppd w=9.375u l=1u
xq8_1 c8 b8 e8_1 vss npn13G2 Nx=1
xq8_2 c8 b8 e8_2 vss npn13G2 Nx=1
xq8_3 c8 b8 e8_3 vss npn13G2 Nx=1
xq8_4 c8 b8 e8_4 vss npn13G2 Nx=1
xq8_5 c8 b8 e8_5 vss npn13G2 Nx=1
xq8_6 c8 b8 e8_6 vss npn13G2 Nx=1
xq8_7 c8 b8 e8_7 vss npn13G2 Nx=1
xq8_8 c8 b8 e8_8 vss npn13G2 Nx=1
xre8_1 e8_1 vss vss rppd w=9.375u l=1u
xre8_2 e8_2 vss vss rppd w=9.375u l=1u
xre8_3 e8_3 vss vss rppd w=9.375u l=1u
xre8_4 e8_4 vss vss rppd w=9.375u l=1u
xre8_5 e8_5 vss vss rppd w=9.375u l=1u
xre8_6 e8_6 vss vss rppd w=9.375u l=1u
xre8_7 e8_7 vss vss rppd w=9.375u l=1u
xre8_8 e8_8 vss vss rppd w=9.375u l=1u

* cascode devices, six Nx=1 units a side
xq9_1 outp vcas c7 vss npn13G2 Nx=1
xq9_2 outp vcas c7 vss npn13G2 Nx=1
xq9_3 outp vcas c7 vss npn13G2 Nx=1
xq9_4 outp vcas c7 vss npn13G2 Nx=1
xq9_5 outp vcas c7 vss npn13G2 Nx=1
xq9_6 outp vcas c7 vss npn13G2 Nx=1
xq10_1 outn vcas c8 vss npn13G2 Nx=1
xq10_2 outn vcas c8 vss npn13G2 Nx=1
xq10_3 outn vcas c8 vss npn13G2 Nx=1
xq10_4 outn vcas c8 vss npn13G2 Nx=1
xq10_5 outn vcas c8 vss npn13G2 Nx=1
xq10_6 outn vcas c8 vss npn13G2 Nx=1
.ends cascode_out
