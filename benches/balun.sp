Balun imbalance and match at 4 GHz, 0 dBm, into the pair at mid-code
.include ../circuits/passives/balun.spice
.param bal_db=0 bal_deg=0

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}

* 0 dBm from 50 ohm, current sensed at the port
vlo lo_open 0 sin(0 0.6325 4g)
rlo lo_open lo_port 50
vsense lo_port rf_in 0

xbal rf_in inp inn ct 0 balun bal_db={bal_db} bal_deg={bal_deg}

* the pair as load, biased by its DAC at code 16, collectors at the quad's emitter level
xdac vddl vddl vddl vddl 0 vbias vref vlim vdd vddl 0 bias_dac
xpair inp inn ct vbias vref vlim cp cn 0 thg_pair
vcp cp 0 1.45
vcn cn 0 1.45

* imbalance targets as dc nodes
vtdb tdb 0 {bal_db}
vtdeg tdeg 0 {bal_deg}

.control
set num_threads=1
save v(inp) v(inn) v(rf_in) i(vsense) v(tdb) v(tdeg)
tran 1p 9n 5n 1p
linearize
let ph = 2*pi*4e9*time
let pa = 2*mean(v(inp)*cos(ph))
let pb = 2*mean(v(inp)*sin(ph))
let na = 2*mean(v(inn)*cos(ph))
let nb = 2*mean(v(inn)*sin(ph))
* phasors, inp against -inn
let ratio = (pa - j(pb))/(j(nb) - na)
let amp_imbalance_db = db(mag(ratio))
let phase_imbalance_deg = ph(ratio)*180/pi
let va = 2*mean(v(rf_in)*cos(ph))
let vb = 2*mean(v(rf_in)*sin(ph))
let ia = 2*mean(i(vsense)*cos(ph))
let ib = 2*mean(i(vsense)*sin(ph))
let rl_db = 10*log10(((va+50*ia)^2+(vb+50*ib)^2)/((va-50*ia)^2+(vb-50*ib)^2))
let drive_v = sqrt((pa-na)^2+(pb-nb)^2)/2
let amp_error_db = abs(amp_imbalance_db - mean(v(tdb)))
let phase_error_deg = abs(phase_imbalance_deg - mean(v(tdeg)))
echo "amp_imbalance_db = $&amp_imbalance_db"
echo "phase_imbalance_deg = $&phase_imbalance_deg"
echo "rl_db = $&rl_db"
echo "drive_v = $&drive_v"
echo "amp_error_db = $&amp_error_db"
echo "phase_error_deg = $&phase_error_deg"
.endc
.end
