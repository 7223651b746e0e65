* Differential cascode output stage at 6f0

.subckt cascode_out inp inn outp outn vdd vss

* input coupling
xcinp inp b7 cap_cmim w=16u l=16u       $ 0.4 pF, 17 ohm at 24 GHz against the base
xcinn inn b8 cap_cmim w=16u l=16u

* base bias from a mirror reference
xrref vdd vbb vss rppd w=2u l=11.7u     $ about 1 mA into the reference
* The reference's base resistor is eight times the base feeds, so its Vbe drops by the same base-current
* term as Q7 and Q8 and the mirror ratio holds as beta moves over temperature.
xqbias vbb bref eref vss npn13G2 Nx=1    $ mirror reference, 1:8 against Q7 at equal density
xrbref vbb bref vss rppd w=1u l=33.9u    $ 8.9 kohm, eight base feeds
xreref eref vss vss rsil w=1.25u l=1u   $ eight times the degeneration, same length
xcvbb vbb vss cap_cmim w=25u l=25u      $ ac ground for the bias resistors
xrb7 vbb b7 vss rppd w=1u l=4u          $ 1 kohm, light load on the input at 24 GHz
xrb8 vbb b8 vss rppd w=1u l=4u

* transconductors
xq7 c7 b7 e7 vss npn13G2 Nx=8           $ 8.5 mA, about 1 mA per emitter near peak fT
xq8 c8 b8 e8 vss npn13G2 Nx=8
xre7 e7 vss vss rsil w=10u l=1u         $ 1.6 ohm degeneration, gain first at 24 GHz
xre8 e8 vss vss rsil w=10u l=1u

* cascode devices
xq9 outp vcas c7 vss npn13G2 Nx=6       $ 1.4 mA per emitter, smaller than Q7 to keep the tank capacitance down
xq10 outn vcas c8 vss npn13G2 Nx=6

* cascode base divider
* vcas sits near 0.88 vdd so that Q7 and Q9 share the supply about equally.
xrcas1 vdd vcas vss rppd w=1u l=4.6u    $ 1.2 kohm
xrcas2 vcas vss vss rppd w=1u l=33u     $ 8.6 kohm
xccas vcas vss cap_cmim w=25u l=25u     $ ac ground for the cascode bases

* wire loads, 0.2 fF/um on Metal3 over the estimated route lengths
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
