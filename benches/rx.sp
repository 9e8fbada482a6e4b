mootrim receiver bench at 500 MHz and 250 MHz

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_fast 0 {vdd}
vss vss 0 0

* SOURCES
* Edges of 75 ps behind 50 ohm. The figures come from the fourth fast and the second slow cycle.
vfast src_fast 0 pulse(0 {vdd} 1n 75p 75p 925p 2n)
vslow src_slow 0 pulse(0 {vdd} 1n 75p 75p 1925p 4n)
rfast src_fast in_fast 50
rslow src_slow in_slow 50

* RECEIVERS
xfast in_fast ck_fast vdd_fast vss mootrim_rx
xslow in_slow ck_slow vdd vss mootrim_rx

* LOADS
* The line input estimate, and the launch block held in reset with its own output loads.
cline_fast ck_fast vss 15f
cline_slow ck_slow vss 15f
vrst rst_src 0 0
rrst rst_src rst_n 1k
xlaunch_fast ck_fast rst_n long_fast short_fast cal_fast vdd vss mootrim_launch
xlaunch_slow ck_slow rst_n long_slow short_slow cal_slow vdd vss mootrim_launch
clong_fast long_fast vss 15f
cshort_fast short_fast vss 15f
ccal_fast cal_fast vss 5f
clong_slow long_slow vss 15f
cshort_slow short_slow vss 15f
ccal_slow cal_slow vss 5f

.control
set num_threads=1
save v(in_fast) v(ck_fast) v(in_slow) v(ck_slow) v(vdd) i(vdut)
tran 1.7p 22n
let half = vecmax(v(vdd))/2

meas tran in_fast_high trig v(in_fast) val=$&half rise=4 targ v(in_fast) val=$&half fall=4
meas tran ck_fast_high trig v(ck_fast) val=$&half rise=4 targ v(ck_fast) val=$&half fall=4
meas tran ck_fast_period trig v(ck_fast) val=$&half rise=4 targ v(ck_fast) val=$&half rise=5
meas tran fast_delay trig v(in_fast) val=$&half rise=4 targ v(ck_fast) val=$&half rise=4
meas tran in_slow_high trig v(in_slow) val=$&half rise=2 targ v(in_slow) val=$&half fall=2
meas tran ck_slow_high trig v(ck_slow) val=$&half rise=2 targ v(ck_slow) val=$&half fall=2
meas tran ck_slow_period trig v(ck_slow) val=$&half rise=2 targ v(ck_slow) val=$&half rise=3

let lo = 0.2*vecmax(v(vdd))
let hi = 0.8*vecmax(v(vdd))
meas tran rise_fast trig v(ck_fast) val=$&lo rise=4 targ v(ck_fast) val=$&hi rise=4
meas tran fall_fast trig v(ck_fast) val=$&hi fall=4 targ v(ck_fast) val=$&lo fall=4

meas tran charge integ i(vdut) from=8n to=20n
let power_uw = -charge*vecmax(v(vdd))/12e-9*1e6
let duty_fast = 100*ck_fast_high/ck_fast_period
let duty_slow = 100*ck_slow_high/ck_slow_period
let duty_err_fast_pct = abs(duty_fast - 50)
let duty_err_slow_pct = abs(duty_slow - 50)
let edge_rise_ps = rise_fast*1e12
let edge_fall_ps = fall_fast*1e12
let delay_ps = fast_delay*1e12
print power_uw duty_err_fast_pct duty_err_slow_pct edge_rise_ps edge_fall_ps delay_ps
.endc
.end
