* Differential peak detector on the output

.subckt peak_det outp outn vdet vdd vss

* follower collector supply
* vcf is a decoupled divider tap near 1.3 V, which keeps the followers' Vce under BVceo with
* vdet near ground. The bleed current and the divider both scale with rppd, so vcf follows ratios.
xrcf1 vdd vcf vss rppd w=1u l=11u       $ 2.9 kohm
xrcf2 vcf vss vss rppd w=1u l=32.8u     $ 8.6 kohm
xccf vcf vss cap_cmim w=30u l=30u       $ 1.4 pF, holds vcf at 24 GHz

* base bias from a diode replica
* vbb is one Vbe plus a resistor drop above ground, so vdet tracks the replica over temperature.
* The followers run at half their old bleed to save DC power, and the drop is 28 mV less
* to make up for their smaller Vbe.
xrbtop vdd vbb vss rppd w=1u l=60u      $ about 0.1 mA into the replica
xrbdrop vbb dref vss rppd w=1u l=4.6u   $ 1.26 kohm, sets vdet with no signal
xqref dref dref vss vss npn13G2 Nx=1    $ Vbe replica of the followers
xcbb vbb vss cap_cmim w=20u l=20u       $ ac ground for the base resistors
xrb11 vbb b11 vss rppd w=1u l=20u       $ 5 kohm base feeds
xrb12 vbb b12 vss rppd w=1u l=20u

* input divider
* 10 fF into 18 fF and the base, about a quarter of the old swing, so fast_cold's level
* stays inside the comparator's window; a lighter load on the tank than the old 75 fF
xcin11 outp b11 cap_cmim w=2.5u l=2.5u
xcin12 outn b12 cap_cmim w=2.5u l=2.5u
xcdiv11 b11 vss cap_cmim w=3.4u l=3.4u
xcdiv12 b12 vss cap_cmim w=3.4u l=3.4u

* followers
xq11 vcf b11 vdet vss npn13G2 Nx=1
xq12 vcf b12 vdet vss npn13G2 Nx=1

* hold capacitor
xchold vdet vss cap_cmim w=14u l=14u    $ 0.3 pF against a 0.28 mA bleed, decay near 0.15 ns

* bleed current source
xrnref vdd gbleed vss rppd w=1u l=80u   $ about 0.09 mA reference
xmnref gbleed gbleed vss vss sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=23.4u ps=35.1u $ low overdrive
xmnbleed vdet gbleed vss vss sg13_lv_nmos w=60u l=0.5u ng=12 ad=10.2p as=11.1p pd=70u ps=76u $ 3:1 mirror, saturated down to about 0.12 V

* wire loads, 0.2 fF/um on Metal3 over the estimated route lengths
cwoutp outp vss 4f
cwoutn outn vss 4f
cwb11 b11 vss 2f
cwb12 b12 vss 2f
cwvdet vdet vss 5f
cwvcf vcf vss 4f
cwvbb vbb vss 2f
cwdref dref vss 1f
cwgbleed gbleed vss 2f
.ends peak_det
