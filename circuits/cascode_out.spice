* Differential cascode output stage at 6f0

.subckt cascode_out inp inn outp outn vdd vss

* input coupling and loading
xcinp inp b7 cap_cmim w=16u l=16u
xcinn inn b8 cap_cmim w=16u l=16u
xrin b7 b8 vss rppd w=1u l=3.4u           $ 1 kohm, holds the interstage's loaded Q under 5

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

* transconductors, 1.3 mA per emitter at typical
xq7 c7 b7 e7 vss npn13G2 Nx=8
xq8 c8 b8 e8 vss npn13G2 Nx=8
xre7 e7 vss vss rppd w=75u l=1u
xre8 e8 vss vss rppd w=75u l=1u

* cascode devices
xq9 outp vcas c7 vss npn13G2 Nx=6
xq10 outn vcas c8 vss npn13G2 Nx=6

* wire loads
cwinp inp vss 5f
cwinn inn vss 5f
cwb7 b7 vss 3f
cwb8 b8 vss 3f
cwc7 c7 vss 3f
cwc8 c8 vss 3f
cwe7 e7 vss 2f
cwe8 e8 vss 2f
cwoutp outp vss 8f
cwoutn outn vss 8f
cwvbb vbb vss 4f
cwvcas vcas vss 4f
cweref eref vss 1f
cwbref bref vss 1f
.ends cascode_out
