* Output tank at 6f0, lumped model

* The tank resonates at 24 GHz with its real load across it: the cascode's collectors, the
* detector's inputs, the wire loads and the 100 ohm differential load, which sets a loaded Q
* near 2.5. The centre tap feeds the collectors from vdd.

.subckt tank outp outn vdd
.param lhalf=82p khalf=0.5 qind=10 fres=24g

* centre-tapped spiral, 225 pH differential, 34 ohm at 24 GHz
lt1 outp t1 {lhalf}
rt1 t1 vdd {6.2832*fres*lhalf/qind}
lt2 vdd t2 {lhalf}
rt2 t2 outn {6.2832*fres*lhalf/qind}
kt lt1 lt2 {khalf}

* tuning
* 10.18u takes off half of the 1.3 fF a side that the detector's larger coupling added at tt.
xct outp outn cap_cmim w=10.18u l=10.18u      $ 157 fF, centres the band at typical with the drawn output stage
.ends tank
