* Sampled comparator: two held detector readings, four-stage preamplifier with output offset storage, StrongARM

.subckt samp_comp vdet clk sel_a sel_b dout vddl vss

* Switch B gate, clk or sel_a
* B is closed through the whole sel_a cycle and the following clock-high half, so
* both hold nodes sit at ground when A opens, and B's gate has no edge near that
* moment. gate_b drives like the kit buffer's output stage on sel_a.
xnor_b gate_bn clk sel_a vddl vss samp_comp_nor
xinv_b gate_b gate_bn vddl vss samp_comp_inv

* Input filter
* The detector's output carries a 48 GHz sawtooth of tens of mV. A hold node
* follows it through its capacitor, and a switch that opens on a slope stores a
* fraction of it, 0.4 mV in the chain at slow_hot. 600 ohm into 0.5 pF takes it
* down about 90 times and still settles an 8-code jump within the 10 ns of a
* first reading.
xrin vdet vin vss rppd w=1u l=2.2u
xcin vin vss cap_cmim w=18u l=18u

* Hold capacitors, detector side to comparator side
* Each reading is held as charge between vdet and a node that its switch ties to
* ground while the reading is taken. Once both switches are open the two nodes
* follow vdet together, so the comparator sees only the difference of the readings
* and vdet's own level and ripple are common mode. Each node carries its reading
* with the opposite sign.
xch_a vin hold_a cap_cmim w=18u l=18u
xch_b vin hold_b cap_cmim w=18u l=18u

* Sampling switches to ground
* Source at ground, so the full vddl drives every corner and the injected charge does
* not follow vdet. 1u/0.13u with 0.5 pF settles in about 0.5 ns.
xsw_a hold_a sel_a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw_b hold_b gate_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* Dummies, gates on the complements
* B's is half size. A's is trimmed to 0.6u, which brings the nominal offset to
* -0.24 to -0.05 mV over the corners, nearest zero at slow_hot.
* sel_b rises on the edge where sel_a falls. gate_bn leads gate_b by one gate,
* so its 10 kohm lines the dummy's edge up with the switch's.
xdm_a hold_a sel_b hold_a vss sg13_lv_nmos w=0.6u l=0.13u ad=0.2p as=0.2p pd=1.88u ps=1.88u
xdm_b hold_b dgate_b hold_b vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrdb gate_bn dgate_b vss rppd w=0.5u l=19.2u

* Bias, about 12 uA at tt
* Mirrors at 1u length, because at 0.5u the diode's larger Vds halved the copies.
xmbias nbias nbias vddl vddl sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrb nbias vss vss rppd w=0.5u l=97u
xcbias vddl nbias cap_cmim w=10u l=10u

* Input common mode of the later stages and the latch, vddl/4
xrr1 vddl vref vss rppd w=0.5u l=116u
xrr2 vref vss vss rppd w=0.5u l=39u
xcref vref vss cap_cmim w=14u l=14u

* First stage, inputs at ground
* 80 uA tail. The wells sit on the common source to keep it low. The 5 kohm loads
* hold the drains 0.15 V below the sources at the fast hot corner, which leaves
* this stage a gain near 2.3.
xm1t s1 nbias vddl vddl sg13_lv_pmos w=28u l=1u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u
xm1a p1a hold_a s1 s1 sg13_lv_pmos w=16u l=0.26u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xm1b p1b hold_b s1 s1 sg13_lv_pmos w=16u l=0.26u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xr1a p1a vss vss rppd w=1u l=19u
xr1b p1b vss vss rppd w=1u l=19u

* First offset store
* y1a and y1b are shorted while sel_a is high. Both holds then sit at ground, so
* the coupling capacitors store the first stage's offset, and the short opens on
* the edge that opens A, before A's own injection. The 200 kohm resistors only set
* the common mode. The later stores work the same way.
xc1a p1a y1a cap_cmim w=10u l=10u
xc1b p1b y1b cap_cmim w=10u l=10u
xmy1 y1a sel_a y1b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xry1a y1a vref vss rhigh w=0.5u l=74u
xry1b y1b vref vss rhigh w=0.5u l=74u

* Second to fourth stages, inputs at vref
* 96 uA tails with 10 kohm loads, which settle each offset store with about
* 1.5 ns. Short input pairs near weak inversion, so that the coupling capacitors
* lose little to their gates; their offsets are stored anyway.
xm2t s2 nbias vddl vddl sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.16p pd=33.52u ps=42.72u
xm2a p2a y1a s2 s2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xm2b p2b y1b s2 s2 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xr2a p2a vss vss rppd w=1u l=38u
xr2b p2b vss vss rppd w=1u l=38u

xc2a p2a y2a cap_cmim w=10u l=10u
xc2b p2b y2b cap_cmim w=10u l=10u
xmy2 y2a sel_a y2b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xry2a y2a vref vss rhigh w=0.5u l=74u
xry2b y2b vref vss rhigh w=0.5u l=74u

xm3t s3 nbias vddl vddl sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.16p pd=33.52u ps=42.72u
xm3a p3a y2a s3 s3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xm3b p3b y2b s3 s3 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xr3a p3a vss vss rppd w=1u l=38u
xr3b p3b vss vss rppd w=1u l=38u

xc3a p3a y3a cap_cmim w=10u l=10u
xc3b p3b y3b cap_cmim w=10u l=10u
xmy3 y3a sel_a y3b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xry3a y3a vref vss rhigh w=0.5u l=74u
xry3b y3b vref vss rhigh w=0.5u l=74u

xm4t s4 nbias vddl vddl sg13_lv_pmos w=32u l=1u ng=4 ad=6.08p as=8.16p pd=33.52u ps=42.72u
xm4a p4a y3a s4 s4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xm4b p4b y3b s4 s4 sg13_lv_pmos w=16u l=0.13u ng=4 ad=3.04p as=4.06p pd=17.52u ps=23.84u
xr4a p4a vss vss rppd w=1u l=38u
xr4b p4b vss vss rppd w=1u l=38u

xcca p4a y_a cap_cmim w=10u l=10u
xccb p4b y_b cap_cmim w=10u l=10u
xmyeq y_a sel_a y_b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xrya y_a vref vss rhigh w=0.5u l=74u
xryb y_b vref vss rhigh w=0.5u l=74u

* StrongARM, out_a and out_b reset low while strobe_n is high
* The input pair and the cross-coupled NMOS set most of its offset, about 5 mV
* rms at the last stage's output, which the four stages take down to about
* 0.1 mV at the holds. Larger latch devices did not lower it.
xmlt lat_s nbias vddl vddl sg13_lv_pmos w=18u l=1u ng=2 ad=3.42p as=6.12p pd=18.76u ps=37.36u
xmia side_a y_a lat_s vddl sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u
xmib side_b y_b lat_s vddl sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.52p as=2.72p pd=8.76u ps=16.68u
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
cw_vin vin vss 3f
cw_hold_a hold_a vss 4f
cw_hold_b hold_b vss 4f
cw_nbias nbias vss 5f
cw_vref vref vss 3f
cw_s1 s1 vss 2f
cw_p1a p1a vss 3f
cw_p1b p1b vss 3f
cw_y1a y1a vss 2f
cw_y1b y1b vss 2f
cw_s2 s2 vss 2f
cw_p2a p2a vss 3f
cw_p2b p2b vss 3f
cw_y2a y2a vss 2f
cw_y2b y2b vss 2f
cw_s3 s3 vss 2f
cw_p3a p3a vss 3f
cw_p3b p3b vss 3f
cw_y3a y3a vss 2f
cw_y3b y3b vss 2f
cw_s4 s4 vss 2f
cw_p4a p4a vss 3f
cw_p4b p4b vss 3f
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
