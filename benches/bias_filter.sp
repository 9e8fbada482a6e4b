mootrim bias settling after a 16-code DAC write: replica pair with track low, main line with track high

* SUPPLIES
* The bias blocks have their own source, so their power includes the DAC
* currents that they carry.
vbias vddb 0 {vdd}
vline vdd_line 0 {vdd}
vidle vddb_idle 0 {vdd}
vhi hi 0 {vdd}
vtrack track_src 0 {vdd}
rtrack track_src track 1k

* DAC CURRENTS
* Each line starts at its lock current from the survey and steps up by 16
* codes at 30 ns. The replica pair takes twice the current. The capacitors
* stand for the DAC outputs and their wires.
.param ilock={vdd < 1.7 ? 108.2u : vdd > 1.9 ? 52.8u : 66.4u}
.param inom=73u
.param istep={16*0.8*inom/63}
irep irep 0 pwl(0 {2*ilock} 30n {2*ilock} 30.1n {2*(ilock+istep)})
iidle irep_idle 0 pwl(0 {2*ilock} 30n {2*ilock} 30.1n {2*(ilock+istep)})
imain imain 0 pwl(0 {ilock} 30n {ilock} 30.1n {ilock+istep})
cirep irep 0 30f
ciidle irep_idle 0 30f
cimain imain 0 30f

* REPLICA PAIR
xrep_a irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xrep_b irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xlong long_in long_out hi hi hi hi hi hi hi hi 0 pg_rep ng_rep vdd_line vddb 0 mootrim_line
xshort short_in short_out 0 0 0 0 0 0 0 0 0 pg_rep ng_rep vdd_line vddb 0 mootrim_line
cpg_rep pg_rep 0 9f
cng_rep ng_rep 0 9f
clong long_out 0 9f
cshort short_out 0 9f

* IDLE REPLICA PAIR
* The time constant is read on a second pair that is never launched. The
* launch at t8 kicks the first pair's gate lines, and its 63% crossing was
* then found at the launch whenever the lines had not settled by t8.
xidle_a irep_idle 0 pg_idle ng_idle vddb_idle 0 mootrim_bias
xidle_b irep_idle 0 pg_idle ng_idle vddb_idle 0 mootrim_bias
xidle_long 0 idle_long_out hi hi hi hi hi hi hi hi 0 pg_idle ng_idle vdd_line vddb_idle 0 mootrim_line
xidle_short 0 idle_short_out 0 0 0 0 0 0 0 0 0 pg_idle ng_idle vdd_line vddb_idle 0 mootrim_line
cpg_idle pg_idle 0 9f
cng_idle ng_idle 0 9f
cidle_long idle_long_out 0 9f
cidle_short idle_short_out 0 9f

* LAUNCHES
* Both replicas start together before the write, four periods after it
* (t8), and once more after the bias has settled. Each launch is high for
* three periods, as in the loop. The first launch only warms the lines up,
* because the first falling edge after the operating point is slow on every
* node with off units.
vlaunch launch 0 pwl(0 0 1n 0 1.05n {vdd} 7n {vdd} 7.05n 0 14n 0 14.05n {vdd} 20n {vdd} 20.05n 0
+ 38n 0 38.05n {vdd} 44n {vdd} 44.05n 0 100n 0 100.05n {vdd} 106n {vdd} 106.05n 0)
rlong launch long_in 50
rshort launch short_in 50

* MAIN LINE, FILTER ENGAGED
xmain_bias imain track pg_main ng_main vddb 0 mootrim_bias
xmain 0 main_out hi hi hi hi hi hi hi 0 0 pg_main ng_main vdd_line vddb 0 mootrim_line

.option klu
.control
set num_threads=1
save hi pg_rep ng_rep pg_idle ng_idle long_in long_out short_out pg_main ng_main vbias#branch vidle#branch
tran 5p 110n 0 20p
let half = v(hi)[0]/2

* BIAS POWER
* The idle pair has a source of its own and is left out.
meas tran bias_current avg i(vbias) from=21n to=29n
let bias_power_mw = -bias_current*v(hi)[0]*1e3
print bias_power_mw

* REPLICA GATE LINES
* The NMOS line is mirrored from the PMOS line, so its 63% time holds both.
meas tran pg_start find v(pg_idle) at=29.9n
meas tran pg_end find v(pg_idle) at=108n
meas tran ng_start find v(ng_idle) at=29.9n
meas tran ng_end find v(ng_idle) at=108n
let pg_mark = pg_start + 0.632*(pg_end - pg_start)
let ng_mark = ng_start + 0.632*(ng_end - ng_start)
meas tran pg_cross when v(pg_idle)=$&pg_mark cross=1 td=30n
meas tran ng_cross when v(ng_idle)=$&ng_mark cross=1 td=30n
let tau_pg_ns = (pg_cross - 30.05e-9)*1e9
let tau_ng_ns = (ng_cross - 30.05e-9)*1e9
let tau_ns = max(tau_pg_ns, tau_ng_ns)
print tau_pg_ns tau_ng_ns tau_ns

* RESIDUAL AT T8
* Long minus short before the write, at t8 and settled, on rising launches.
let residual = vector(3)
let k = 0
foreach at 13n 37n 99n
  meas tran long_delay trig v(long_in) val=$&half rise=1 td=$at targ v(long_out) val=$&half rise=1 td=$at
  meas tran short_delay trig v(long_in) val=$&half rise=1 td=$at targ v(short_out) val=$&half rise=1 td=$at
  let residual[k] = long_delay - short_delay
  let k = k + 1
end
let residual_codes = 16*(residual[1] - residual[2])/(residual[0] - residual[2])
let fs_before_ns = residual[0]*1e9
let fs_settled_ns = residual[2]*1e9
print fs_before_ns fs_settled_ns residual_codes

* MAIN FILTER
tran 10n 6u 0 10n
meas tran main_start find v(pg_main) at=29n
meas tran main_end find v(pg_main) at=6u
let main_mark = main_start + 0.632*(main_end - main_start)
meas tran main_cross when v(pg_main)=$&main_mark cross=1 td=30n
let tau_us = (main_cross - 30.05e-9)*1e6
print tau_us
.endc
.end
