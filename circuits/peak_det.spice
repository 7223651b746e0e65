* Differential peak detector on the output

.subckt peak_det outp outn vdet vdd vss

* follower collector supply
* We feed the collectors from an emitter follower on a divider tap. A plain resistor tap sagged
* 0.45 V at fast_cold while the followers charged vdet and the comparator's load.
xrs1 vdd vrefc vss rppd w=0.5u l=18u      $ 9.1 kohm, puts fast_cold's Vce at rest at 1.28 V
xrs2 vrefc vss vss rppd w=0.5u l=200u     $ 101 kohm, 22 uA in the divider
xcrefc vrefc vss cap_cmim w=20u l=20u     $ 0.6 pF, holds the tap
xqs_1 vdd vrefc vcf vss npn13G2 Nx=1      $ four units, 19 mV less sag than one
xqs_2 vdd vrefc vcf vss npn13G2 Nx=1
xqs_3 vdd vrefc vcf vss npn13G2 Nx=1
xqs_4 vdd vrefc vcf vss npn13G2 Nx=1
xccf vcf vss cap_cmim w=30u l=30u         $ 1.4 pF, holds vcf at 24 GHz

* The sink keeps the units on when the signal stops. Without it the followers' Vce rose 23 mV
* above its rest value at fast_cold.
xrsink vcf vss vss rppd w=1u l=56u        $ 0.1 mA

* base bias from a diode replica
* vbb is one Vbe plus a resistor drop above ground, so vdet tracks the replica over temperature.
* vdet rests 0.23 to 0.27 V up, at least 70 mV above the bleed's saturation voltage.
xrbtop vdd vbb vss rppd w=1u l=110u       $ about 50 uA into the replica
xrbdrop vbb dref vss rppd w=1u l=21.3u    $ 5.5 kohm, sets vdet with no signal
xqref dref dref vss vss npn13G2 Nx=1      $ Vbe replica of the followers
xcbb vbb vss cap_cmim w=20u l=20u         $ ac ground for the base resistors

* At 5 kohm the base feeds put 128 uS a side on the output through the coupling, against 51 uS
* at 21 kohm (tt).
xrb11 vbb b11 vss rppd w=1u l=80u
xrb12 vbb b12 vss rppd w=1u l=80u

* input coupling
* 23 fF into the base passes about 0.64 of the output, which puts fast_cold's peak forward Vbc
* at 0.28 V. Each output sees 12.4 fF at tt, and the tank's capacitor makes up the 1.3 fF
* that this added.
xcin11 outp b11 cap_cmim w=3.9u l=3.9u
xcin12 outn b12 cap_cmim w=3.9u l=3.9u

* followers
xq11 vcf b11 vdet vss npn13G2 Nx=1
xq12 vcf b12 vdet vss npn13G2 Nx=1

* hold capacitor
* The comparator's input filter and holds carry the level. This one only smooths the 48 GHz
* ripple and is kept small so that vdet can fall quickly.
xchold vdet vss cap_cmim w=5u l=5u        $ 38 fF

* bleed current source
xrnref vdd gbleed vss rppd w=1u l=250u    $ about 33 uA reference
xmnref gbleed gbleed vss vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=2.6p pd=11.67u ps=17.66u $ low overdrive
xmnbleed vdet gbleed vss vss sg13_lv_nmos w=90u l=0.5u ng=18 ad=15.3p as=16.2p pd=105.1u ps=111.8u $ 9:1 mirror, 0.30 mA at tt
* 9:1 rather than 8:1, because the comparator's filter and holds on vdet took the decay at
* fast_cold to 0.55 ns at 8:1; 9:1 gives 0.46 ns. At 10:1 (0.38 ns) one mismatch sample at
* slow_hot found no operating point, and tt's DC power came within 0.15 mW of its limit.

* wire loads, 0.2 fF/um on Metal3 over the estimated route lengths
cwoutp outp vss 4f
cwoutn outn vss 4f
cwb11 b11 vss 2f
cwb12 b12 vss 2f
cwvdet vdet vss 5f
cwvcf vcf vss 4f
cwvrefc vrefc vss 2f
cwvbb vbb vss 2f
cwdref dref vss 1f
cwgbleed gbleed vss 2f
.ends peak_det
