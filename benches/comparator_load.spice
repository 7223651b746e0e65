* The comparator's load on vdet, for the block benches that drive the detector: its input
* filter and both holds with their switches closed, the heaviest load vdet sees in the
* search, drawn with samp_comp's own devices and sizes. gsw is the switches' gate level,
* vddl as sel_a and B's gate drive them.
.subckt comparator_load vdet gsw
xrin vdet vin 0 rppd w=1u l=2.2u
xcin vin 0 cap_cmim w=18u l=18u
xch_a vin hold_a cap_cmim w=18u l=18u
xch_b vin hold_b cap_cmim w=18u l=18u
xsw_a hold_a gsw 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw_b hold_b gsw 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends comparator_load
