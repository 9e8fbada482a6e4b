mootrim main bias hand-over: track rises with the bias at its lock current

* SUPPLIES AND TRACK
vbias vddb 0 {vdd}
vtrack track_src 0 pwl(0 0 50n 0 50.1n {vdd})
rtrack track_src track 1k

* LOCK CURRENT
* From the survey, as in bias_filter.
.param ilock={vdd < 1.7 ? 108.2u : vdd > 1.9 ? 52.8u : 66.4u}
imain imain 0 {ilock}
cimain imain 0 30f

* MAIN BIAS
* The capacitors stand for the main line's gate lines.
xmain_bias imain track pg_main ng_main vddb 0 mootrim_bias
cpg pg_main 0 5p
cng ng_main 0 1p

.option klu
.control
set num_threads=1
save track pg_main ng_main xmain_bias.ctrl
tran 1n 4u 0 2n

* KICK AND RECOVERY
meas tran ctrl_before find v(xmain_bias.ctrl) at=49n
meas tran ctrl_after find v(xmain_bias.ctrl) at=60n
meas tran pg_before find v(pg_main) at=49n
meas tran pg_after find v(pg_main) at=60n
meas tran pg_late find v(pg_main) at=600n
meas tran pg_end find v(pg_main) at=3.9u
let ctrl_kick_mv = (ctrl_after - ctrl_before)*1000
let pg_kick_mv = (pg_after - pg_before)*1000
let pg_600ns_mv = (pg_late - pg_before)*1000
let pg_end_mv = (pg_end - pg_before)*1000
print ctrl_kick_mv pg_kick_mv pg_600ns_mv pg_end_mv
.endc
.end
