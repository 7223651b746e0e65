Sampled comparator offset, resolution and window, in the search's own timing

* Supplies (the comparator runs from vddl alone)
vlog vddl 0 {vddl}
vsup vdd 0 {vdd}

* Clock and selects as the search drives them
* The clock rises at 5 ns + k*10 ns. Reset idles the clock for two cycles with both
* selects low, then two steps run back to back: sel_a for one period, sel_b for the
* next, each edge 60 ps after the clock's (logic bridges and co-simulation delay).
* Only the second step's decision is judged, at the edge that ends it.
vclk clk_src 0 pulse(0 {vddl} 5n 20p 20p 4.98n 10n)
vsela sela_src 0 pwl(0 0 25.06n 0 25.08n {vddl} 35.06n {vddl} 35.08n 0 45.06n 0 45.08n {vddl} 55.06n {vddl} 55.08n 0)
vselb selb_src 0 pwl(0 0 35.06n 0 35.08n {vddl} 45.06n {vddl} 45.08n 0 55.06n 0 55.08n {vddl} 65.06n {vddl} 65.08n 0)
xbuf_clk clk clk_src vddl 0 sg13g2_buf_1
xbuf_sela sel_a sela_src vddl 0 sg13g2_buf_1
xbuf_selb sel_b selb_src vddl 0 sg13g2_buf_1

* Detector stand-in, 250 ohm with 40 fF
* 250 ohm is the detector's output resistance at slow_hot's level, from a 20 uA step
* into vdet in a scratch copy of the peak bench; 40 fF is its own hold and wiring.
* Each code reaches vdet 0.3 ns after the edge that applies it, in 100 ps. The first
* step jumps by vjump, as after an 8-code move, and its second reading lies vhistory
* above its first, as far from the optimum, which drives every preamplifier stage
* to its limit. The second step returns to vlevel, and its second reading lies
* vsecond from its first.
vlevel level 0 dc 0.25
vjump jump 0 dc 20m
vhistory history 0 dc 10m
vsecond second 0 dc 0
.param t_up=25.3n t_history=35.3n t_back=45.3n t_second=55.3n
bsrc src 0 v=v(level) + v(jump)*(min(max((time-{t_up})/100p,0),1) - min(max((time-{t_back})/100p,0),1))
+ + v(history)*(min(max((time-{t_history})/100p,0),1) - min(max((time-{t_back})/100p,0),1))
+ + v(second)*min(max((time-{t_second})/100p,0),1)
rsrc src vdet 250
cdet vdet 0 40f

xdut vdet clk sel_a sel_b dout vddl 0 samp_comp
* Logic input of the search's bridge: kit inverter
xload dout_n dout vddl 0 sg13g2_inv_1

.control
set num_threads=1
save v(dout) v(xdut.strobe_n) v(vdet)

* offset by bisection on the second reading's step, from +-2.5 mV to 20 uV
set low = -2.5e-3
set high = 2.5e-3
repeat 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vsecond dc = $middle
  tran 10p 65n
  meas tran decision find v(dout) at=64.9n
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
let offset_signed_mv = 1000 * trip
echo "offset_signed_mv = $&offset_signed_mv"

* resolution: 0.5 mV below the trip point; dout rests high while the latch is reset,
* so only a decision for A moves it
let second = trip - 0.5e-3
alter vsecond dc = $&second
tran 10p 65n
meas tran t_strobe when v(xdut.strobe_n)=0.6 fall=1 from=60n
meas tran t_out when v(dout)=0.6 fall=1 from=60n
let resolve_ns = (t_out - t_strobe) * 1e9
echo "resolve_ns = $&resolve_ns"
destroy all

* 0.5 mV decisions of both signs at both ends of the window
set wrong = 0
foreach window 0.2 0.85
  foreach step 0.5e-3 -0.5e-3
    alter vlevel dc = $window
    alter vsecond dc = $step
    tran 10p 65n
    meas tran decision find v(dout) at=64.9n
    let miss = abs(($step gt 0) - (decision gt 0.6))
    let total = $wrong + miss
    set wrong = "$&total"
    destroy all
  end
end
echo "wrong_decisions = $wrong"
.endc
.end
