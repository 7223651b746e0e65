* interstage: 24 GHz tank between the quad and the cascode
.subckt interstage outp outn vdd lhalf=0.28n kct=0.4 ctw=6.5u ltrap2=2n ctrap2w=11.5u ltrap4=3n ctrap4w=4.7u qind=10 fres=24g

* centre-tapped inductor, wound so that the differential mode sees 2 lhalf (1 + kct)
* each half carries its Q 10 loss at 24 GHz as a series resistance
lhp vdd np {lhalf}
rhp np outp {6.2832*fres*lhalf/qind}
lhn nn vdd {lhalf}
rhn nn outn {6.2832*fres*lhalf/qind}
kc lhp lhn {kct}

* tuning capacitor
xct outp outn cap_cmim w={ctw} l={ctw}

* 2f0 and 4f0 traps
* The quad leaves 2f0 far above 6f0, and the cascode's input loads the tank to a Q near 6,
* so series traps at 8 and 16 GHz across the tank take 2f0 and 4f0 down by another 14 and
* 8 dB. Each trap's loss is Q 10 at its own frequency. Their inductive reactance at 24 GHz
* is absorbed in the tuning capacitor, at a cost of about 2 dB of 6f0.
ltr2 outp ta1 {ltrap2}
rtr2 ta1 ta2 {6.2832*fres/3*ltrap2/qind}
xctr2 ta2 outn cap_cmim w={ctrap2w} l={ctrap2w}
ltr4 outp tb1 {ltrap4}
rtr4 tb1 tb2 {6.2832*fres*2/3*ltrap4/qind}
xctr4 tb2 outn cap_cmim w={ctrap4w} l={ctrap4w}
.ends interstage
