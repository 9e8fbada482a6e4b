mootrim one-stage delay against switched units

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vin in_source 0 pulse(0 {vdd} 3.5n 50p 50p 2.45n 6n)
rin in_source in 50

* CODE PINS
* Stage 2 holds four bit-6, two bit-5, one bit-4 and one bit-3 position, so
* windows 0 to 8 switch 0, 1, 2, 3, 4, 5, 6, 7 and 8 of its units.
vc3 c3_source 0 pwl(0 0 8n 0 8.1n {vdd} 14n {vdd} 14.1n 0 20n 0 20.1n {vdd} 26n {vdd} 26.1n 0 32n 0 32.1n {vdd} 38n {vdd} 38.1n 0 50n 0 50.1n {vdd})
vc4 c4_source 0 pwl(0 0 44n 0 44.1n {vdd})
vc5 c5_source 0 pwl(0 0 14n 0 14.1n {vdd} 26n {vdd} 26.1n 0 38n 0 38.1n {vdd})
vc6 c6_source 0 pwl(0 0 26n 0 26.1n {vdd})
rc3 c3_source c3 1k
rc4 c4_source c4 1k
rc5 c5_source c5 1k
rc6 c6_source c6 1k

* LINES
* Each line takes the lock current of its corner from the survey. The second
* line carries a known 20 fF on the same node, which turns the delay per unit
* into an equivalent capacitance.
.param ilock = {vdd < 1.7 ? 146u : vdd > 1.9 ? 86u : 102.6u}
ibias ibias 0 {ilock}
xline in out 0 0 0 c3 c4 c5 c6 0 0 0 ibias vdd vddb 0 mootrim_line
ical ibias_cal 0 {ilock}
xcal in out_cal 0 0 0 0 0 0 0 0 0 0 ibias_cal vdd vddb 0 mootrim_line
cknown xcal.n3 0 20f
cout out 0 5f
ccal out_cal 0 5f

.control
set num_threads=1
op
let half_v = v(vdd)/2
set half = $&half_v
save v(in) v(xline.n2) v(xline.n3) v(xcal.n2) v(xcal.n3) @m.xline.xs2.xps.msky130_fd_pr__pfet_01v8[id]
tran 10p 56n

* STAGE 2 DELAY PER WINDOW
let units = vector(9)
let delay = vector(9)
let k = 0
while k < 9
  let start = 2e-9 + 6e-9*k
  set start = $&start
  meas tran rise_delay trig v(xline.n2) val=$half fall=1 td=$start targ v(xline.n3) val=$half rise=1 td=$start
  meas tran fall_delay trig v(xline.n2) val=$half rise=1 td=$start targ v(xline.n3) val=$half fall=1 td=$start
  let delay[k] = (rise_delay + fall_delay)/2
  let units[k] = k
  let k = k + 1
end

* CALIBRATION
meas tran cal_rise trig v(xcal.n2) val=$half fall=1 td=2n targ v(xcal.n3) val=$half rise=1 td=2n
meas tran cal_fall trig v(xcal.n2) val=$half rise=1 td=2n targ v(xcal.n3) val=$half fall=1 td=2n
let seconds_per_farad = ((cal_rise + cal_fall)/2 - delay[0])/20e-15

* LEAST SQUARES SLOPE
let mean_units = mean(units)
let mean_delay = mean(delay)
let slope = mean((units - mean_units)*(delay - mean_delay))/mean((units - mean_units)^2)
let delay_per_unit_ps = slope*1e12
let step_ff = slope/seconds_per_farad*1e15
let delay_0_ps = delay[0]*1e12
let delay_8_ps = delay[8]*1e12
meas tran id_peak max @m.xline.xs2.xps.msky130_fd_pr__pfet_01v8[id]
let stage_current_ua = 1e6*abs(id_peak)
print delay_0_ps delay_8_ps delay_per_unit_ps step_ff stage_current_ua
.endc
.end
