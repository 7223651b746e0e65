Borsix pair alone: 3f0 of the differential collector current for a known 4 GHz base drive
.param fin=4e9 vdrive=0.5 rdrive=100 vcoll=1.4
.param vref_dc=1.16 vlim_dc=0.500
.csparam fin={fin}

* bias at the DAC's typical levels, each through a resistor, vref and vlim decoupled as in the DAC
vref_src vref_s 0 {vref_dc}
rref vref_s vref 500
cref vref 0 2p
vlim_src vlim_s 0 {vlim_dc}
rlim vlim_s vlim 1k
clim vlim 0 1p
vbias_src vbias_s 0 {vref_dc}
rbias vbias_s vbias 500

* drive on the centre tap, as from the balun's secondary
vdp dp ct sin(0 {vdrive} {fin})
vdn dn ct sin(0 {-vdrive} {fin})
rdp dp inp {rdrive}
rdn dn inn {rdrive}

* collectors held near the quad's emitter level, currents sensed
vcp cp 0 {vcoll}
vcn cn 0 {vcoll}

xpair inp inn ct vbias vref vlim cp cn 0 thg_pair

.save i(vcp) i(vcn) v(inp) v(inn) v(ct)

* The self-heated HBTs stall the step control without a small shunt on every node.
.option rshunt=1e8 gmin=1e-11
.tran 0.5p 10n 8n 0.5p

.control
set num_threads=1
run
linearize
let ph = 2*pi*fin*time
let id = i(vcn)-i(vcp)
let a1 = 2*mean(id*cos(ph))
let b1 = 2*mean(id*sin(ph))
let a2 = 2*mean(id*cos(2*ph))
let b2 = 2*mean(id*sin(2*ph))
let a3 = 2*mean(id*cos(3*ph))
let b3 = 2*mean(id*sin(3*ph))
let i3_ma = 1000*sqrt(a3^2+b3^2)
let i1_ma = 1000*sqrt(a1^2+b1^2)
let h2_dbc = db(sqrt(a2^2+b2^2)/sqrt(a3^2+b3^2))
let idc_ma = -1000*mean(i(vcp)+i(vcn))
let vin_peak = vecmax(v(inp)-v(inn))/2
echo "i3_ma = $&i3_ma"
echo "i1_ma = $&i1_ma"
echo "h2_dbc = $&h2_dbc"
echo "idc_ma = $&idc_ma"
echo "vin_peak_v = $&vin_peak"
.endc
.end
