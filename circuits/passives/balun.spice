* Input transformer balun, lumped model at 4 GHz

* One-turn primary and two-turn secondary, both split at their centre taps, with the winding loss
* as a series resistance for Q 15 at 4 GHz. The balance-compensation capacitor sits at the primary
* centre tap as in "A Compact 238-278-GHz Frequency Sextupler Based on a Single Bootstrapped
* Gilbert Cell" (Section III.B). In this lumped model it mostly trims the match and the amplitude
* balance, because the common-mode path it acts on is only one interwinding capacitor here.
*
* The pair's bases load the secondary lightly at 0 dBm (about 4 kohm and 23 fF differential), so
* a 450 ohm termination split at the centre tap sets the level and keeps the match when the bias
* code moves the pair's input.
*
* bal_db skews the secondary half-windings and bal_deg skews the two termination halves. The maps
* are linear fits against the pair's stand-in at 4 GHz, and their offsets null the imbalance that
* the interwinding capacitance leaves.

.subckt balun rf_in inp inn ct vss bal_db=0 bal_deg=0 lsec=13.4n c1w=46.4u c2w=6u rtl=2.92u
.param lpri=1n kps=0.7 dkps=0.1 khalfp=0.4 khalfs=0.6 qind=15 fcal=4g
.param lp_half={lpri/(2*(1+khalfp))} ls_half={lsec/(2*(1+khalfs))}
.param skew_off=0.008725 skew_db=0.05493 skew_deg=-0.002483
.param tilt_off=0.021267 tilt_db=0.21197 tilt_deg=0.10630
.param skew={skew_off + skew_db*bal_db + skew_deg*bal_deg}
.param tilt={tilt_off + tilt_db*bal_db + tilt_deg*bal_deg}
.param ls_p={ls_half*(1+skew)**2} ls_n={ls_half*(1-skew)**2}
.param chalf=60f

* series match
xc1 rf_in pa cap_cmim w={c1w} l={c1w}       $ 3.25 pF, resonates the primary leakage at 4 GHz

* primary
lp1 pa pa_r {lp_half}
rp1 pa_r pct {6.2832*fcal*lp_half/qind}
lp2 pct pb_r {lp_half}
rp2 pb_r vss {6.2832*fcal*lp_half/qind}
ccomp pct vss 150f                          $ MOM finger capacitor, no kit model; best match at 150 fF

* secondary
ls1 inp sp_r {ls_p}
rs1 sp_r ct {6.2832*fcal*ls_p/qind}
ls2 ct sn_r {ls_n}
rs2 sn_r inn {6.2832*fcal*ls_n/qind}

* coupling
kp12 lp1 lp2 {khalfp}
ks12 ls1 ls2 {khalfs}
k11 lp1 ls1 {kps+dkps}
k12 lp1 ls2 {kps-dkps}
k21 lp2 ls1 {kps-dkps}
k22 lp2 ls2 {kps+dkps}

* winding parasitics
cw pa inp 15f
cgp inp vss {chalf}
cgn inn vss {chalf}

* differential match
xc2 inp inn cap_cmim w={c2w} l={c2w}        $ 164 fF, tunes the secondary to 4 GHz with the bases

* termination
xrtp inp ct vss rppd w=2u l={rtl*(1+tilt)}  $ 225 ohm halves, 450 ohm differential
xrtn inn ct vss rppd w=2u l={rtl*(1-tilt)}
.ends balun
