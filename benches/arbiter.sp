mootrim arbiter offset search and decision time

.param skew_first=-200p skew=0 skew_third=-200p
.param spacing=8n hold=3n
.param ramp=300p

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* REPLICA OUTPUTS
* Each arbiter input comes from a copy of the line's output buffer, whose
* input ramps like a line's last starved node. The skews are long's edge
* minus short's edge in the three measurements.
vlong src_long 0 pwl(0 0 {1n+skew_first} 0 {1n+ramp+skew_first} {vdd} {1n+hold} {vdd} {1n+hold+ramp} 0
+ {1n+spacing+skew} 0 {1n+spacing+ramp+skew} {vdd} {1n+spacing+hold} {vdd} {1n+spacing+hold+ramp} 0
+ {1n+2*spacing+skew_third} 0 {1n+2*spacing+ramp+skew_third} {vdd} {1n+2*spacing+hold} {vdd} {1n+2*spacing+hold+ramp} 0)
vshort src_short 0 pwl(0 0 1n 0 {1n+ramp} {vdd} {1n+hold} {vdd} {1n+hold+ramp} 0
+ {1n+spacing} 0 {1n+spacing+ramp} {vdd} {1n+spacing+hold} {vdd} {1n+spacing+hold+ramp} 0
+ {1n+2*spacing} 0 {1n+2*spacing+ramp} {vdd} {1n+2*spacing+hold} {vdd} {1n+2*spacing+hold+ramp} 0)
rlong src_long node_long 50
rshort src_short node_short 50
xbl_p1 mid_long node_long vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbl_n1 mid_long node_long vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbl_p2 long mid_long vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbl_n2 long mid_long vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbs_p1 mid_short node_short vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbs_n1 mid_short node_short vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbs_p2 short mid_short vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbs_n2 short mid_short vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cmid_long mid_long vss 3f
cmid_short mid_short vss 3f

* DUT
xdut long short late vdd_dut vss mootrim_arbiter

* LOADS
* Wire to the arbiter, and the logic input behind late.
cwire_long long vss 9f
cwire_short short vss 9f
clate late vss 5f

.control
set num_threads=1
* Every transient steps by 1.7 ps. With 2 ps, runs that ended with late
* high stopped at their last point with a timestep too small.
save v(vdd) v(long) v(short) v(late) v(xdut.long_ramp) v(xdut.short_ramp) i(vdut)

* BRACKET
* Long 25 ps early must leave late low and 25 ps late must set it, or the
* search below has nothing to find. The search runs two measurements 4 ns
* apart and reads late 1.5 ns after the second.
let lower = -25e-12
let upper = 25e-12
let decided = vector(2)
alterparam spacing = 4e-9
alterparam hold = 2e-9
alterparam skew = -25e-12
reset
tran 1.7p 6.9n
let half = vecmax(v(vdd))/2
meas tran late_lower find v(late) at=6.5n
let decided[0] = late_lower gt half
destroy
alterparam skew = 25e-12
reset
tran 1.7p 6.9n
let half = vecmax(v(vdd))/2
meas tran late_upper find v(late) at=6.5n
let decided[1] = late_upper gt half
destroy

* OFFSET SEARCH
* late = 1 means long arrived after short, so the flip point lies below any
* skew that reads 1. Eight halvings leave a bracket of 0.2 ps.
let step = 0
while step < 8
  let skew_try = (lower + upper)/2
  alterparam skew = $&skew_try
  reset
  tran 1.7p 6.9n
  let half = vecmax(v(vdd))/2
  meas tran late_end find v(late) at=6.5n
  if late_end gt half
    let upper = skew_try
  else
    let lower = skew_try
  end
  let step = step + 1
  destroy
end

* FLIP POINT AT THE PINS
* The skew of the two ramps at the latch inputs is the latch's own share of
* the offset, and the rest is the input stages'.
let pins = vector(2)
let ramps = vector(2)
let skew_try = (lower + upper)/2
alterparam skew = $&skew_try
reset
tran 1.7p 6.9n
let half = vecmax(v(vdd))/2
meas tran t_long when v(long)=$&half rise=2
meas tran t_short when v(short)=$&half rise=2
meas tran t_long_ramp when v(xdut.long_ramp)=$&half rise=2
meas tran t_short_ramp when v(xdut.short_ramp)=$&half rise=2
let pins[0] = (t_long - t_short)*1e12
let pins[1] = (upper - lower)*1e12
let ramps[0] = (t_long_ramp - t_short_ramp)*1e12
destroy

* NEAR BALANCE
* Long 1 ps past the flip point, close to the balance that the lock holds.
let near = vector(2)
let skew_near = (lower + upper)/2 + 1e-12
alterparam skew = $&skew_near
reset
tran 1.7p 6.9n
let half = vecmax(v(vdd))/2
meas tran short_near when v(short)=$&half rise=2
meas tran set_near when v(late)=$&half rise=1 td=4n
let near[0] = (set_near - short_near)*1e12
destroy

* DECISION TIME, LEVELS AND POWER
* Late is set in the first measurement, cleared in the second (long 50 ps
* early) and set again in the third (long 50 ps late), so every decision
* moves the output.
alterparam spacing = 8e-9
alterparam hold = 3e-9
alterparam skew_first = 200e-12
alterparam skew = -50e-12
alterparam skew_third = 50e-12
reset
tran 1.7p 25n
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
print t_arb_ps t_arb_fall_ps t_arb_rise_ps glitch_pct power_uw

* OFFSET
* The skew at the pins at the flip point, long minus short. The launch
* spacing error is measured by the launch bench.
setplot const
if decided[0] = 0 & decided[1] = 1
  let offset_signed_ps = pins[0]
  let offset_ps = abs(offset_signed_ps)
  let search_width_ps = pins[1]
  let latch_ps = ramps[0]
  let input_stage_ps = offset_signed_ps - latch_ps
  let t_arb_near_ps = near[0]
  print offset_signed_ps offset_ps search_width_ps latch_ps input_stage_ps t_arb_near_ps
else
  echo "offset not found: late does not flip between -25 and +25 ps of skew"
end
.endc
.end
