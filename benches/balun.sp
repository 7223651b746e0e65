Balun imbalance and match at 4 GHz into the pair's input stand-in

.include ../circuits/passives/balun.spice
.param bal_db=0 bal_deg=0

* 50 ohm source
vsrc src 0 dc 0 ac 1
rsrc src rf_in 50

xbal rf_in inp inn ct 0 balun bal_db={bal_db} bal_deg={bal_deg}

* pair input stand-in, its large-signal input at 0 dBm: 2 kohm and 46 fF per base
rbp inp 0 2k
cbp inp 0 46f
rbn inn 0 2k
cbn inn 0 46f

* centre-tap bias through R_B, decoupled
rb ct vbias 1k
vbias vbias 0 0.87
xcct ct 0 cap_cmim w=20u l=20u

* imbalance targets as dc nodes, read back after op
vtdb tdb 0 {bal_db}
vtdeg tdeg 0 {bal_deg}

.control
op
let tdb = v(tdb)
let tdeg = v(tdeg)
set target_db = "$&tdb"
set target_deg = "$&tdeg"
ac lin 1 4g 4g
let ratio = -v(inp)/v(inn)
let amp = db(ratio)
let phase = ph(ratio)*180/pi
let s11 = 2*v(rf_in)/v(src) - 1
let s11_db = db(s11)
let amp_error = abs(amp - $target_db)
let phase_error = abs(phase - $target_deg)
echo "amp_imbalance_db = $&amp"
echo "phase_imbalance_deg = $&phase"
echo "s11_db = $&s11_db"
echo "amp_error_db = $&amp_error"
echo "phase_error_deg = $&phase_error"
.endc
.end
