mootrim bias filter step response

* SUPPLIES
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtrack track_source 0 {vdd}
rtrack track_source track 1k

* BIAS STEP
* Each line steps from its lock current by 16 DAC codes (22 uA) at 10 ns.
.param ilock = {vdd < 1.7 ? 156.4u : vdd > 1.9 ? 91.9u : 109.8u}
ifiltered ibias_filtered 0 pwl(0 {ilock} 10n {ilock} 10.1n {ilock + 22u})
ifast ibias_fast 0 pwl(0 {ilock} 10n {ilock} 10.1n {ilock + 22u})
xfiltered 0 out_filtered 0 0 0 0 0 0 0 0 0 track ibias_filtered vdd vddb 0 mootrim_line
xfast 0 out_fast 0 0 0 0 0 0 0 0 0 0 ibias_fast vdd vddb 0 mootrim_line

.control
set num_threads=1
save v(xfiltered.pg) v(xfiltered.nd) v(xfast.pg) v(xfast.nd)

* TRACK LOW
tran 10p 100n
meas tran pg_start find v(xfast.pg) at=9.9n
meas tran pg_end find v(xfast.pg) at=100n
meas tran nd_start find v(xfast.nd) at=9.9n
meas tran nd_end find v(xfast.nd) at=100n
let pg_mark = pg_start + 0.632*(pg_end - pg_start)
let nd_mark = nd_start + 0.632*(nd_end - nd_start)
meas tran pg_cross when v(xfast.pg)=$&pg_mark td=10n
meas tran nd_cross when v(xfast.nd)=$&nd_mark td=10n
let tau_pg_ns = (pg_cross - 10.05e-9)*1e9
let tau_ns = (nd_cross - 10.05e-9)*1e9
print tau_pg_ns tau_ns

* TRACK HIGH
tran 10n 40u 0 10n
meas tran pgf_start find v(xfiltered.pg) at=9.9n
meas tran pgf_end find v(xfiltered.pg) at=40u
let pgf_mark = pgf_start + 0.632*(pgf_end - pgf_start)
meas tran pgf_cross when v(xfiltered.pg)=$&pgf_mark td=10n
let tau_us = (pgf_cross - 10.05e-9)*1e6
print tau_us
.endc
.end
