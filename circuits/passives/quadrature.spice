* quadrature: quad steering network, current transformer and lumped delay line, 4 GHz
.subckt quadrature cp cn ep en bp bn lpri=0.9n lsec=32n kt=0.85 rdc=0.5 qind=12 fq=12g
+ cwsec=39f cwpri=3f cps=10f z0=124 tsec=6.12p rterm=400 cwline=3f kadj=0.25

* coil loss
* Every coil has a series resistance and a skin branch (an eighth of its inductance across a
* resistor, corner at fq), so its Q is about 11 at f0, 13 at fq and 15 at 5f0.
.param kskin={6.2832*fq/8}
.param kser={6.2832*fq*(1/qind-1/16)}

* line section
* Each coil's neighbours add 2 kadj to its inductance at low frequency, so the coil is cut
* by as much to hold z0 and tsec.
.param lline={z0*tsec/(1+2*kadj)}
.param cline={tsec/z0}
* cap_cmim is 1.5 fF/um2 and 0.04 fF/um of edge, so the square's side for cline is
.param wline={(sqrt(0.0256+6*cline*1e15)-0.16)/3*1e-6}

* primaries, one turn each round the secondaries, in the collector paths
* Wound in opposition, so only the differential current magnetises the core. Each carries
* the pair's dc; rdc is its whole dc resistance, and the chain reads the pair's current
* across it.
lpp cp xp {lpri}
lpps xp wp {lpri/8}
rpps xp wp {kskin*lpri}
rdcp wp ep {rdc}
lpn xn cn {lpri}
lpns xn wn {lpri/8}
rpns xn wn {kskin*lpri}
rdcn wn en {rdc}
cwpp cp wp {cwpri}
cwpn cn wn {cwpri}

* secondaries, to ground, wound the same way on one core
* lsec is about ten turns of TopMetal2 some 250 um across. Its turns and underpass put
* about 39 fF across it, so it self-resonates near 4.5 GHz. With its cold end grounded that
* capacitance sits at the line's input in place of the first half-section (25 fF), and
* its excess adds under a picosecond. Left across the secondary's own terminals above the
* line's input it would resonate with the core and lag 3f0 by tens of picoseconds.
lsp sp xsp {lsec}
lsps xsp ysp {lsec/8}
rsps xsp ysp {kskin*lsec}
rsp ysp 0 {kser*lsec}
lsn 0 xsn {lsec}
lsns xsn ysn {lsec/8}
rsns xsn ysn {kskin*lsec}
rsn ysn sn {kser*lsec}
cwsp sp 0 {cwsec}
cwsn sn 0 {cwsec}

* primary to secondary, at the secondaries' grounded outer turns
cpsp cp 0 {cps/2}
cpsn cn 0 {cps/2}
cpswp wp 0 {cps/2}
cpswn wn 0 {cps/2}

kpn lpp lpn {kt}
kps lpp lsp {kt}
kpsn lpp lsn {kt}
knsp lpn lsp {kt}
knsn lpn lsn {kt}
kss lsp lsn {kt}

* delay lines, ten sections a side
* Adjacent coils are coupled by kadj, as in a wound delay line. Without it the line's
* constant-k dispersion and the coils' own capacitance put 5f0 about 2 ps behind 3f0.
lp1 sp xp1 {lline}
lp1s xp1 yp1 {lline/8}
rp1s xp1 yp1 {kskin*lline}
rp1 yp1 p1 {kser*lline}
cp1w sp p1 {cwline}
xcp1 p1 0 cap_cmim w={wline} l={wline}
lp2 p1 xp2 {lline}
lp2s xp2 yp2 {lline/8}
rp2s xp2 yp2 {kskin*lline}
rp2 yp2 p2 {kser*lline}
cp2w p1 p2 {cwline}
xcp2 p2 0 cap_cmim w={wline} l={wline}
lp3 p2 xp3 {lline}
lp3s xp3 yp3 {lline/8}
rp3s xp3 yp3 {kskin*lline}
rp3 yp3 p3 {kser*lline}
cp3w p2 p3 {cwline}
xcp3 p3 0 cap_cmim w={wline} l={wline}
lp4 p3 xp4 {lline}
lp4s xp4 yp4 {lline/8}
rp4s xp4 yp4 {kskin*lline}
rp4 yp4 p4 {kser*lline}
cp4w p3 p4 {cwline}
xcp4 p4 0 cap_cmim w={wline} l={wline}
lp5 p4 xp5 {lline}
lp5s xp5 yp5 {lline/8}
rp5s xp5 yp5 {kskin*lline}
rp5 yp5 p5 {kser*lline}
cp5w p4 p5 {cwline}
xcp5 p5 0 cap_cmim w={wline} l={wline}
lp6 p5 xp6 {lline}
lp6s xp6 yp6 {lline/8}
rp6s xp6 yp6 {kskin*lline}
rp6 yp6 p6 {kser*lline}
cp6w p5 p6 {cwline}
xcp6 p6 0 cap_cmim w={wline} l={wline}
lp7 p6 xp7 {lline}
lp7s xp7 yp7 {lline/8}
rp7s xp7 yp7 {kskin*lline}
rp7 yp7 p7 {kser*lline}
cp7w p6 p7 {cwline}
xcp7 p7 0 cap_cmim w={wline} l={wline}
lp8 p7 xp8 {lline}
lp8s xp8 yp8 {lline/8}
rp8s xp8 yp8 {kskin*lline}
rp8 yp8 p8 {kser*lline}
cp8w p7 p8 {cwline}
xcp8 p8 0 cap_cmim w={wline} l={wline}
lp9 p8 xp9 {lline}
lp9s xp9 yp9 {lline/8}
rp9s xp9 yp9 {kskin*lline}
rp9 yp9 p9 {kser*lline}
cp9w p8 p9 {cwline}
xcp9 p9 0 cap_cmim w={wline} l={wline}
lp10 p9 xp10 {lline}
lp10s xp10 yp10 {lline/8}
rp10s xp10 yp10 {kskin*lline}
rp10 yp10 bp {kser*lline}
cp10w p9 bp {cwline}
kp1 lp1 lp2 {kadj}
kp2 lp2 lp3 {kadj}
kp3 lp3 lp4 {kadj}
kp4 lp4 lp5 {kadj}
kp5 lp5 lp6 {kadj}
kp6 lp6 lp7 {kadj}
kp7 lp7 lp8 {kadj}
kp8 lp8 lp9 {kadj}
kp9 lp9 lp10 {kadj}

ln1 sn xn1 {lline}
ln1s xn1 yn1 {lline/8}
rn1s xn1 yn1 {kskin*lline}
rn1 yn1 n1 {kser*lline}
cn1w sn n1 {cwline}
xcn1 n1 0 cap_cmim w={wline} l={wline}
ln2 n1 xn2 {lline}
ln2s xn2 yn2 {lline/8}
rn2s xn2 yn2 {kskin*lline}
rn2 yn2 n2 {kser*lline}
cn2w n1 n2 {cwline}
xcn2 n2 0 cap_cmim w={wline} l={wline}
ln3 n2 xn3 {lline}
ln3s xn3 yn3 {lline/8}
rn3s xn3 yn3 {kskin*lline}
rn3 yn3 n3 {kser*lline}
cn3w n2 n3 {cwline}
xcn3 n3 0 cap_cmim w={wline} l={wline}
ln4 n3 xn4 {lline}
ln4s xn4 yn4 {lline/8}
rn4s xn4 yn4 {kskin*lline}
rn4 yn4 n4 {kser*lline}
cn4w n3 n4 {cwline}
xcn4 n4 0 cap_cmim w={wline} l={wline}
ln5 n4 xn5 {lline}
ln5s xn5 yn5 {lline/8}
rn5s xn5 yn5 {kskin*lline}
rn5 yn5 n5 {kser*lline}
cn5w n4 n5 {cwline}
xcn5 n5 0 cap_cmim w={wline} l={wline}
ln6 n5 xn6 {lline}
ln6s xn6 yn6 {lline/8}
rn6s xn6 yn6 {kskin*lline}
rn6 yn6 n6 {kser*lline}
cn6w n5 n6 {cwline}
xcn6 n6 0 cap_cmim w={wline} l={wline}
ln7 n6 xn7 {lline}
ln7s xn7 yn7 {lline/8}
rn7s xn7 yn7 {kskin*lline}
rn7 yn7 n7 {kser*lline}
cn7w n6 n7 {cwline}
xcn7 n7 0 cap_cmim w={wline} l={wline}
ln8 n7 xn8 {lline}
ln8s xn8 yn8 {lline/8}
rn8s xn8 yn8 {kskin*lline}
rn8 yn8 n8 {kser*lline}
cn8w n7 n8 {cwline}
xcn8 n8 0 cap_cmim w={wline} l={wline}
ln9 n8 xn9 {lline}
ln9s xn9 yn9 {lline/8}
rn9s xn9 yn9 {kskin*lline}
rn9 yn9 n9 {kser*lline}
cn9w n8 n9 {cwline}
xcn9 n9 0 cap_cmim w={wline} l={wline}
ln10 n9 xn10 {lline}
ln10s xn10 yn10 {lline/8}
rn10s xn10 yn10 {kskin*lline}
rn10 yn10 bn {kser*lline}
cn10w n9 bn {cwline}
kn1 ln1 ln2 {kadj}
kn2 ln2 ln3 {kadj}
kn3 ln3 ln4 {kadj}
kn4 ln4 ln5 {kadj}
kn5 ln5 ln6 {kadj}
kn6 ln6 ln7 {kadj}
kn7 ln7 ln8 {kadj}
kn8 ln8 ln9 {kadj}
kn9 ln9 ln10 {kadj}

* termination
* The line ends in about three times its own impedance. The phase at the bases is then pinned
* near the odd quarter-wave points, so the line's delay, which cap_cmim's corner moves by
* 5 percent, pulls the steering's phase about a third as much as into a matched end, and
* the quarter-period error stays under 3 degrees at every corner. The reflection raises the
* steering, so lsec is larger than a matched line would need. The quad's bases load bp and bn
* with about 52 fF and 1.5 kohm a side, which takes the place of the last full shunt (50 fF),
* so the line ends in a half coil into rterm. rppd 4 um wide is 17.5 ohm of heads and
* 64.8 ohm/um at typical.
.param lterm={(rterm-17.5)/64.8*1e-6}
xltp bp tp quadrature_coil l={lline/2} kskin={kskin} kser={kser} cw={cwline/2}
xltn bn tn quadrature_coil l={lline/2} kskin={kskin} kser={kser} cw={cwline/2}
xrtp tp 0 0 rppd w=4u l={lterm}
xrtn tn 0 0 rppd w=4u l={lterm}
.ends quadrature

* terminating half coil, with its skin branch and its winding capacitance
* A line coil is about one and a half turns for 0.5 nH, and 3 fF puts its self-resonance
* near 130 GHz.
.subckt quadrature_coil a b l=1n kskin=9.4e9 kser=1.6e9 cw=4f
lmain a x {l}
lskin x y {l/8}
rskin x y {kskin*l}
rser y b {kser*l}
cw a b {cw}
.ends quadrature_coil
