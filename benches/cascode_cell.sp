Borsix output stage alone: small-signal gain at 24 GHz into a fixed resistive load
.param rsource=50 rload=50

vvdd vdd 0 {vdd}

* differential source, 100 ohm between the inputs
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp {rsource}
rsn sn inn {rsource}

* outputs on resistors from vdd, currents sensed
* 50 ohm keeps Q9 and Q10 out of saturation at fast_cold, where a side draws 14 mA.
vlp vdd lp 0
vln vdd ln 0
rlp lp outp {rload}
rln ln outn {rload}

xcas inp inn outp outn vdd 0 cascode_out

.control
set num_threads=1
op
let iside = 500*(i(vlp) + i(vln))
echo "iside_ma = $&iside"
ac lin 1 24g 24g
let gain = db(mag(v(outp) - v(outn)))
echo "gain_db = $&gain"
.endc
.end
