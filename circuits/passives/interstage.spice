* Interstage tank at 6f0 between the quad and the cascode, lumped model

.subckt interstage outp outn vdd lhalf=1.336n kct=0.8 ctw=1.4u ltrap2=2.4n ctrap2w=10.29u ltrap4=3.6n ctrap4w=4.249u
+ qind=10 fres=24g

* centre-tapped feed, 2 lhalf (1 + kct) differential, Q 10 at 24 GHz as a series loss
* The halves are coupled tightly so that the common mode sees only lhalf (1 - kct), about 0.27 nH.
* A looser feed lets the pair's full-wave current swing the quad's collectors at 2f0, which pulls
* the quad's switching off its quarter period.
lhp vdd np {lhalf}
rhp np outp {6.2832*fres*lhalf/qind}
lhn nn vdd {lhalf}
rhn nn outn {6.2832*fres*lhalf/qind}
kc lhp lhn {kct}

* tuning
* Centred on the extracted quad and output stage with the delay-line steering in place. Every
* inductor is 0.8 of the schematic-only values, with the trap capacitors widened to hold the
* notches. At 0.88, 22 and 26 GHz balanced at tt, but the slow corners, whose MIM is 10 percent
* up, fell below the band and 26 GHz at slow_hot missed.
xct outp outn cap_cmim w={ctw} l={ctw}

* 2f0 and 4f0 traps
* The quad leaves 2f0 far above 6f0 and 4f0 close to it, and a tank loose enough for the band
* edges rejects neither well, so series traps at 8 and 16 GHz (Q 10 at their own frequency)
* short them across the tank. Above their resonance both are inductive, and they set most of the
* tank's inductance at 24 GHz, so the feed is nearly a choke. 2f0 at the cascode's bases would
* also eat its headroom.
ltr2 outp ta1 {ltrap2}
rtr2 ta1 ta2 {6.2832*fres/3*ltrap2/qind}
xctr2 ta2 outn cap_cmim w={ctrap2w} l={ctrap2w}
ltr4 outp tb1 {ltrap4}
rtr4 tb1 tb2 {6.2832*fres*2/3*ltrap4/qind}
xctr4 tb2 outn cap_cmim w={ctrap4w} l={ctrap4w}
.ends interstage
