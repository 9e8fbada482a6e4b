mootrim one-stage delay against switched units

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vin in_source 0 pulse(0 {vdd} 0.1n 50p 50p 3.45n 11n)
rin in_source in 50

* CODE PINS
* Stage 13 holds four bit-6, two bit-5, one bit-4 and the only bit-0 unit, so
* windows 0 to 8 switch 0 to 8 of its units and bit 0 moves no other stage.
* Window k starts with the input rise at 11(k+1) ns, and its code changes 1 ns
* later, because an edge takes 2.3 to 8 ns to reach stage 13 over the corners.
* The first input period is left out, since off units load their node fully
* until its first falling edge.
vc0 c0_source 0 pwl(0 0 23.1n 0 23.2n {vdd} 34.1n {vdd} 34.2n 0 45.1n 0 45.2n {vdd} 56.1n {vdd} 56.2n 0 67.1n 0 67.2n {vdd} 78.1n {vdd} 78.2n 0 100.1n 0 100.2n {vdd})
vc4 c4_source 0 pwl(0 0 89.1n 0 89.2n {vdd})
vc5 c5_source 0 pwl(0 0 34.1n 0 34.2n {vdd} 56.1n {vdd} 56.2n 0 78.1n 0 78.2n {vdd})
vc6 c6_source 0 pwl(0 0 56.1n 0 56.2n {vdd})
rc0 c0_source c0 1k
rc4 c4_source c4 1k
rc5 c5_source c5 1k
rc6 c6_source c6 1k

* LINES
* Each line takes the lock current of its corner from the survey. The second
* line carries a known 20 fF on the same node, which turns the delay per unit
* into an equivalent capacitance.
.param ilock = {vdd < 1.7 ? 108.2u : vdd > 1.9 ? 52.8u : 66.4u}
ibias ibias 0 {ilock}
xbias ibias 0 pg ng vddb 0 mootrim_bias
xline in out c0 0 0 0 c4 c5 c6 0 0 pg ng vdd vddb 0 mootrim_line
ical ibias_cal 0 {ilock}
xbias_cal ibias_cal 0 pg_cal ng_cal vddb 0 mootrim_bias
xcal in out_cal 0 0 0 0 0 0 0 0 0 pg_cal ng_cal vdd vddb 0 mootrim_line
cknown xcal.n14 0 20f
cout out 0 5f
ccal out_cal 0 5f

* UNIT TIME CONSTANT
* A 0.1 V step with a 0.2 ps edge on one unit with its A switch on.
* The current then decays with R_on C_u of the switch and its unit.
vstep step 0 pwl(0 0 2p 0 2.2p 0.1)
xunit step vdd 0 0 mootrim_line_unit1

.control
set num_threads=1
op
let half_v = v(vdd)/2
set half = $&half_v
save v(in) v(xline.n13) v(xline.n14) v(xcal.n13) v(xcal.n14) @m.xline.xc13.xps.msky130_fd_pr__pfet_01v8[id]
tran 10p 111.5n

* STAGE 13 DELAY PER WINDOW
let units = vector(9)
let delay = vector(9)
let k = 0
while k < 9
  let start = 12.1e-9 + 11e-9*k
  set start = $&start
  meas tran rise_delay trig v(xline.n13) val=$half fall=1 td=$start targ v(xline.n14) val=$half rise=1 td=$start
  meas tran fall_delay trig v(xline.n13) val=$half rise=1 td=$start targ v(xline.n14) val=$half fall=1 td=$start
  let delay[k] = (rise_delay + fall_delay)/2
  let units[k] = k
  let k = k + 1
end

* CALIBRATION
meas tran cal_rise trig v(xcal.n13) val=$half fall=1 td=12.1n targ v(xcal.n14) val=$half rise=1 td=12.1n
meas tran cal_fall trig v(xcal.n13) val=$half rise=1 td=12.1n targ v(xcal.n14) val=$half fall=1 td=12.1n
let seconds_per_farad = ((cal_rise + cal_fall)/2 - delay[0])/20e-15

* LEAST SQUARES SLOPE
let mean_units = mean(units)
let mean_delay = mean(delay)
let slope = mean((units - mean_units)*(delay - mean_delay))/mean((units - mean_units)^2)
let delay_per_unit_ps = slope*1e12
let step_ff = slope/seconds_per_farad*1e15
let delay_0_ps = delay[0]*1e12
let delay_8_ps = delay[8]*1e12
let smallest_step_ps = vecmin(delay[1,8] - delay[0,7])*1e12

* STAGE CURRENT
* The starving PMOS of stage 13 carries its pull-up current. The last window
* holds all 8 units and one full input period of 11 ns.
let stage_current = abs(@m.xline.xc13.xps.msky130_fd_pr__pfet_01v8[id])
meas tran stage_peak max stage_current from=100.1n to=111.1n
meas tran stage_mean avg stage_current from=100.1n to=111.1n
let stage_peak_ua = 1e6*stage_peak
let stage_mean_ua = 1e6*stage_mean
print delay_0_ps delay_8_ps smallest_step_ps delay_per_unit_ps step_ff stage_peak_ua stage_mean_ua

* UNIT TIME CONSTANT
* The edge itself moves charge through the switch's junction as well, so the
* time constant is read from the exponential tail after it.
save vstep#branch
tran 0.02p 40p
meas tran early find i(vstep) at=5p
meas tran late find i(vstep) at=11p
let ron_cu_ps = 6/ln(early/late)
print ron_cu_ps
.endc
.end
