mootrim arbiter offset search and decision time

.param skew_first=-200p skew=0 skew_third=-200p

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* REPLICA OUTPUTS
* Each input comes from a copy of the line's two-inverter output buffer, with one measurement every 8 ns.
* The skews are long's edge minus short's edge in the three measurements.
vlong src_long 0 pwl(0 0 {1n+skew_first} 0 {1.04n+skew_first} {vdd} 4n {vdd} 4.04n 0
+ {9n+skew} 0 {9.04n+skew} {vdd} 12n {vdd} 12.04n 0
+ {17n+skew_third} 0 {17.04n+skew_third} {vdd} 20n {vdd} 20.04n 0)
vshort src_short 0 pwl(0 0 1n 0 1.04n {vdd} 4n {vdd} 4.04n 0 9n 0 9.04n {vdd} 12n {vdd} 12.04n 0
+ 17n 0 17.04n {vdd} 20n {vdd} 20.04n 0)
rlong src_long in_long 50
rshort src_short in_short 50
xmnl1 mid_long in_long vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpl1 mid_long in_long vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmnl2 long mid_long vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpl2 long mid_long vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmns1 mid_short in_short vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmps1 mid_short in_short vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmns2 short mid_short vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps2 short mid_short vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* DUT
xdut long short late vdd_dut vss mootrim_arbiter

* LOADS
* Wire to the arbiter, and the logic input behind late.
cwire_long long vss 5f
cwire_short short vss 5f
clate late vss 5f

.control
set num_threads=1
save v(long) v(short) v(late) v(vdd) i(vdut)
let lower = -40e-12
let upper = 40e-12
let step = 0
let offset_ps = 0
let search_width_ps = 0
let t_arb_near_ps = 0

* OFFSET SEARCH
* late = 1 means long arrived after short, so the flip point lies below any skew that reads 1.
while step < 14
  let skew_try = (lower + upper)/2
  alterparam skew = $&skew_try
  reset
  tran 2p 13n
  let half = vecmax(v(vdd))/2
  meas tran late_end find v(late) at=11.5n
  if late_end gt half
    let upper = skew_try
  else
    let lower = skew_try
  end
  let step = step + 1
  destroy
end

* FLIP POINT AT THE PINS
let skew_try = (lower + upper)/2
alterparam skew = $&skew_try
reset
tran 2p 13n
let supply = vecmax(v(vdd))
let half = supply/2
meas tran t_long when v(long)=$&half rise=2
meas tran t_short when v(short)=$&half rise=2
let offset_ps = (t_long - t_short)*1e12
let search_width_ps = (upper - lower)*1e12

* NEAR BALANCE
* Long 1 ps past the flip point, close to the balance that the lock holds.
let skew_near = (lower + upper)/2 + 1e-12
alterparam skew = $&skew_near
reset
tran 2p 13n
let half = vecmax(v(vdd))/2
meas tran short_near when v(short)=$&half rise=2
meas tran set_near when v(late)=$&half rise=1 td=8n
let t_arb_near_ps = (set_near - short_near)*1e12

* DECISION TIME, LEVELS AND POWER
* Late is set in the first measurement, cleared in the second (long 50 ps early) and set again in the third
* (long 50 ps late), so every decision moves the output.
alterparam skew_first = 200e-12
alterparam skew = -50e-12
alterparam skew_third = 50e-12
reset
tran 2p 25n
let supply = vecmax(v(vdd))
let half = supply/2
meas tran short2 when v(short)=$&half rise=2
meas tran clear2 when v(late)=$&half fall=1 td=8n
meas tran short3 when v(short)=$&half rise=3
meas tran set3 when v(late)=$&half rise=1 td=16n
meas tran late_high_min min v(late) from=3n to=8.9n
meas tran late_low_max max v(late) from=11n to=16.9n
meas tran late_end_min min v(late) from=19n to=25n
meas tran charge integ i(vdut) from=8.5n to=24.5n
let t_arb_fall_ps = (clear2 - short2)*1e12
let t_arb_rise_ps = (set3 - short3)*1e12
let t_arb_ps = max(t_arb_fall_ps, t_arb_rise_ps)
let glitch_pct = 100*max(late_low_max, supply - min(late_high_min, late_end_min))/supply
let power_uw = -charge*supply/32e-9*1e6
print offset_ps search_width_ps t_arb_near_ps t_arb_ps t_arb_fall_ps t_arb_rise_ps glitch_pct power_uw
.endc
.end
