* quadrature: quad steering network, current transformer and lumped delay line, 4 GHz
.subckt quadrature cp cn ep en bp bn lpri=0.9n lsec=24n kt=0.85 rdc=0.5 qind=12 fq=12g
+ cwsec=34f cwpri=3f cps=10f z0=110 tsec=6.1p rterm=110 cquad=52f cwline=3f

* coil loss
* Every coil has a series resistance and a skin branch (an eighth of its inductance across a
* resistor, corner at fq), so its Q is about 11 at f0, 13 at fq and 15 at 5f0.
.param kskin={6.2832*fq/8}
.param kser={6.2832*fq*(1/qind-1/16)}

* line section
.param lline={z0*tsec}
.param cline={tsec/z0}
* cap_cmim is 1.5 fF/um2 and 0.04 fF/um of edge, so the square's side for cline is
.param wline={(sqrt(0.0256+6*cline*1e15)-0.16)/3*1e-6}
.param wend={(sqrt(0.0256+6*max(cline-cquad,2f)*1e15)-0.16)/3*1e-6}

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
* lsec is about nine turns of TopMetal2 some 250 um across. Its turns and underpass put
* about 34 fF across it, so it self-resonates near 5.6 GHz. With its cold end grounded that
* capacitance sits at the line's input in place of the first half-section (27.5 fF), and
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
xsp1 sp p1 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp2 p1 p2 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp3 p2 p3 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp4 p3 p4 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp5 p4 p5 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp6 p5 p6 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp7 p6 p7 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp8 p7 p8 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp9 p8 p9 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsp10 p9 bp quadrature_section l={lline} w={wend} kskin={kskin} kser={kser} cw={cwline}

xsn1 sn n1 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn2 n1 n2 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn3 n2 n3 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn4 n3 n4 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn5 n4 n5 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn6 n5 n6 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn7 n6 n7 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn8 n7 n8 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn9 n8 n9 quadrature_section l={lline} w={wline} kskin={kskin} kser={kser} cw={cwline}
xsn10 n9 bn quadrature_section l={lline} w={wend} kskin={kskin} kser={kser} cw={cwline}

* termination
* The quad's bases load bp and bn with about 52 fF and 1.5 kohm a side, nearly the last full
* shunt, so the line ends in a half coil into rterm. rppd 4 um wide is 17.5 ohm of heads
* and 64.8 ohm/um at typical.
.param lterm={(rterm-17.5)/64.8*1e-6}
xltp bp tp quadrature_coil l={lline/2} kskin={kskin} kser={kser} cw={cwline/2}
xltn bn tn quadrature_coil l={lline/2} kskin={kskin} kser={kser} cw={cwline/2}
xrtp tp 0 0 rppd w=4u l={lterm}
xrtn tn 0 0 rppd w=4u l={lterm}
.ends quadrature

* line coil, with its skin branch and its winding capacitance
* About one and a half turns for 0.67 nH, so 3 fF puts its self-resonance near 110 GHz.
.subckt quadrature_coil a b l=1n kskin=9.4e9 kser=1.6e9 cw=4f
lmain a x {l}
lskin x y {l/8}
rskin x y {kskin*l}
rser y b {kser*l}
cw a b {cw}
.ends quadrature_coil

* line section, coil then shunt
.subckt quadrature_section a b l=1n w=5u kskin=9.4e9 kser=1.6e9 cw=3f
xcoil a b quadrature_coil l={l} kskin={kskin} kser={kser} cw={cw}
xshunt b 0 cap_cmim w={w} l={w}
.ends quadrature_section
