Sampled comparator offset, resolution and window

* Supplies (the comparator runs from vddl alone)
vlog vddl 0 {vddl}
vsup vdd 0 {vdd}

* Clock, sel_a and sel_b through kit buffers, 20 ps source edges
* sel_a is high from the start, so both holds track and the offset store is
* shorted at the operating point, as after a previous step. A floating hold
* would start from an arbitrary operating point.
vclk clk_src 0 pulse({vddl} 0 5n 20p 20p 4.98n 10n)
vsela sela_src 0 pwl(0 {vddl} 20.05n {vddl} 20.07n 0 30.05n 0 30.07n {vddl} 40.05n {vddl} 40.07n 0)
vselb selb_src 0 pwl(0 0 20.05n 0 20.07n {vddl} 30.05n {vddl} 30.07n 0 40.05n 0 40.07n {vddl} 50.05n {vddl} 50.07n 0)
xbuf_clk clk clk_src vddl 0 sg13g2_buf_1
xbuf_sela sel_a sela_src vddl 0 sg13g2_buf_1
xbuf_selb sel_b selb_src vddl 0 sg13g2_buf_1

* Detector stand-in: 1.5 kohm with 0.3 pF, stepped by vfirst and vsecond
* after the A switch has opened (20.3 ns and 40.3 ns)
vlevel level 0 dc 0.25
vfirst first 0 dc 0
vsecond second 0 dc 0
bsrc src 0 v=v(level) + v(first)*min(max((time-20.3n)/100p,0),1)*(time<30.3n ? 1 : 0) + v(second)*min(max((time-40.3n)/100p,0),1)
rsrc src vdet 1.5k
cdet vdet 0 0.3p

xdut vdet clk sel_a sel_b dout vddl 0 samp_comp
* Logic input of the search's bridge: kit inverter
xload dout_n dout vddl 0 sg13g2_inv_1

.control
save v(dout) v(xdut.strobe_n) v(vdet)

* offset by bisection on the second reading's step
set low = -20e-3
set high = 20e-3
repeat 12
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vfirst dc = $middle
  tran 10p 31n
  meas tran decision find v(dout) at=29.9n
  if decision > 0.6
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let trip = ($low + $high) / 2
let offset_mv = 1000 * abs(trip)
echo "offset_mv = $&offset_mv"

* resolution: a large positive difference, then 0.5 mV below the trip point
* dout rests high while the latch is reset, so only a decision for A moves it.
let first = trip + 5e-3
let second = trip - 0.5e-3
alter vfirst dc = $&first
alter vsecond dc = $&second
tran 10p 51n
meas tran t_strobe when v(xdut.strobe_n)=0.6 fall=1 from=40n
meas tran t_out when v(dout)=0.6 fall=1 from=40n
let resolve_ns = (t_out - t_strobe) * 1e9
echo "resolve_ns = $&resolve_ns"
destroy all
alter vsecond dc = 0

* 0.5 mV decisions at both ends of the window
set wrong = 0
foreach window 0.15 0.35
  foreach step 0.5e-3 -0.5e-3
    alter vlevel dc = $window
    alter vfirst dc = $step
    tran 10p 31n
    meas tran decision find v(dout) at=29.9n
    let miss = abs(($step gt 0) - (decision gt 0.6))
    let total = $wrong + miss
    set wrong = "$&total"
    destroy all
  end
end
echo "wrong_decisions = $wrong"
.endc
.end
