* Sampled comparator: two held detector readings, preamplifier with output offset storage, StrongARM

.subckt samp_comp vdet clk sel_a sel_b dout vddl vss

* Switch B gate, clk or sel_a
* B tracks through the whole sel_a cycle and the following clock-high half, so
* both holds carry the same reading when A opens, and B's gate has no edge near
* that moment. gate_b drives like the kit buffer's output stage on sel_a.
xnor_b gate_bn clk sel_a vddl vss samp_comp_nor
xinv_b gate_b gate_bn vddl vss samp_comp_inv

* Sampling switches and hold capacitors
* 2u/0.13u with 0.3 pF plus the preamp gate gives 0.19 ns (tt) to 0.29 ns
* (slow_cold) at vdet 0.25 V, 0.52 ns at slow_cold and 0.35 V.
xsw_a vdet sel_a hold_a vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw_b vdet gate_b hold_b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xch_a hold_a vss cap_cmim w=14u l=14u
xch_b hold_b vss cap_cmim w=14u l=14u

* Half-size dummies, gates on the complements
* sel_b rises on the edge where sel_a falls. gate_bn leads gate_b by one gate,
* so its 10 kohm lines the dummy's edge up with the switch's.
xdm_a hold_a sel_b hold_a vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdm_b hold_b dgate_b hold_b vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdb gate_bn dgate_b vss rppd w=0.5u l=19.2u

* Bias, about 12 uA at tt
* Mirrors at 1u length, because at 0.5u the diode's larger Vds halved the copies.
xmbias nbias nbias vddl vddl sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrb nbias vss vss rppd w=0.5u l=97u
xcbias vddl nbias cap_cmim w=10u l=10u

* Latch input common mode, vddl/4
xrr1 vddl vref vss rppd w=0.5u l=116u
xrr2 vref vss vss rppd w=0.5u l=39u
xcref vref vss cap_cmim w=14u l=14u

* Preamplifier, gain 5.9 at tt
* 80 uA tail. The pair runs near weak inversion and leaves the tail 0.24 V at
* slow_cold with vdet at 0.35 V. The 12 kohm loads keep the drains 0.15 V below
* the sources at fast_cold with vdet at 0.15 V.
xmpt pre_s nbias vddl vddl sg13_lv_pmos w=28u l=1u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xmpa pre_a hold_a pre_s vddl sg13_lv_pmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xmpb pre_b hold_b pre_s vddl sg13_lv_pmos w=32u l=0.26u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xrla pre_a vss vss rppd w=1u l=46u
xrlb pre_b vss vss rppd w=1u l=46u

* Output offset storage
* y_a and y_b are shorted while sel_a is high. Both holds then track the same
* reading, so the coupling capacitors store the preamp's offset, and the short
* opens on the edge that opens A, before A's own injection. The 200 kohm
* resistors only set the common mode, with a time constant of a few tens of ns.
xcca pre_a y_a cap_cmim w=10u l=10u
xccb pre_b y_b cap_cmim w=10u l=10u
xmyeq y_a sel_a y_b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrya y_a vref vss rhigh w=0.5u l=74u
xryb y_b vref vss rhigh w=0.5u l=74u

* StrongARM, out_a and out_b reset low while strobe_n is high
* 16u/0.5u inputs and 4u/0.5u cascodes set most of the latch's mismatch.
xmlt lat_s nbias vddl vddl sg13_lv_pmos w=18u l=1u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u
xmia side_a y_a lat_s vddl sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xmib side_b y_b lat_s vddl sg13_lv_pmos w=16u l=0.5u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xm_up_a out_a out_b side_a vddl sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_up_b out_b out_a side_b vddl sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm_dn_a out_a out_b vss vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_dn_b out_b out_a vss vss sg13_lv_nmos w=2u l=0.26u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xm_rs_a out_a strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xm_rs_b out_b strobe_n vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Strobe, gate_b delayed
* The latch evaluates from 1.35 ns (tt) after switch B opens, once the preamp
* has settled, until 1.35 ns after the next rising edge. It is reset
* through every sel_a cycle, so no latch edge reaches the Y nodes while they
* hold the offset. Two inverters square the RC edge, because the reset
* devices' mismatch sets the offset when they turn off slowly.
xrs gate_b strobe_rc vss rppd w=0.5u l=58u
xcs strobe_rc vss cap_cmim w=5u l=5u
xinv_s1 strobe_p strobe_rc vddl vss samp_comp_inv
xinv_s2 strobe_n strobe_p vddl vss samp_comp_inv

* Output
* A decision for A pulls dout low. dout rests high while the latch is reset.
* Equal pull-down devices on both outputs, because a lone inverter on out_a
* gave 10 mV of latch offset.
xmo_a dout out_a vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmo_b dout_d out_b vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xro_a vddl dout vss rhigh w=0.5u l=18.6u
xro_b vddl dout_d vss rhigh w=0.5u l=18.6u

* Wire loads, 0.2 fF/um Metal2 over the estimated route
cw_gate_bn gate_bn vss 1f
cw_gate_b gate_b vss 3f
cw_dgate_b dgate_b vss 1f
cw_hold_a hold_a vss 4f
cw_hold_b hold_b vss 4f
cw_nbias nbias vss 4f
cw_vref vref vss 2f
cw_pre_s pre_s vss 2f
cw_pre_a pre_a vss 3f
cw_pre_b pre_b vss 3f
cw_y_a y_a vss 2f
cw_y_b y_b vss 2f
cw_lat_s lat_s vss 2f
cw_side_a side_a vss 1f
cw_side_b side_b vss 1f
cw_out_a out_a vss 2f
cw_out_b out_b vss 2f
cw_strobe_rc strobe_rc vss 1f
cw_strobe_p strobe_p vss 1f
cw_strobe strobe_n vss 3f
cw_dout dout vss 4f
cw_dout_d dout_d vss 4f
.ends samp_comp

.subckt samp_comp_inv y a vddl vss
xmn y a vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmp y a vddl vddl sg13_lv_pmos w=1.12u l=0.13u ad=0.38p as=0.38p pd=2.92u ps=2.92u
.ends samp_comp_inv

.subckt samp_comp_nor y a b vddl vss
xmn1 y a vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmn2 y b vss vss sg13_lv_nmos w=0.74u l=0.13u ad=0.25p as=0.25p pd=2.16u ps=2.16u
xmp1 y a mid vddl sg13_lv_pmos w=2.24u l=0.13u ad=0.76p as=0.76p pd=5.16u ps=5.16u
xmp2 mid b vddl vddl sg13_lv_pmos w=2.24u l=0.13u ad=0.76p as=0.76p pd=5.16u ps=5.16u
cw_mid mid vss 0.5f
.ends samp_comp_nor
