mootrim bias paths with mismatch: main line against the replica pair at one DAC current

* Lock code of the DAC at each corner, from the survey, as in main_step
.param lockcode = {vdd < 1.7 ? 59 : vdd > 1.9 ? 9 : 20}
.param period=2n
.param edge=50p
.param main_high=0
.param long_high=1

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vhi hi 0 {vdd}
iref vdd iref 20u

* DAC CODE
* The lock code with the sub-step at mid-scale, as the loop holds it.
vd0 d0_src 0 {vdd*(lockcode - 2*floor(lockcode/2))}
vd1 d1_src 0 {vdd*(floor(lockcode/2) - 2*floor(lockcode/4))}
vd2 d2_src 0 {vdd*(floor(lockcode/4) - 2*floor(lockcode/8))}
vd3 d3_src 0 {vdd*(floor(lockcode/8) - 2*floor(lockcode/16))}
vd4 d4_src 0 {vdd*(floor(lockcode/16) - 2*floor(lockcode/32))}
vd5 d5_src 0 {vdd*floor(lockcode/32)}
rd0 d0_src dac0 1k
rd1 d1_src dac1 1k
rd2 d2_src dac2 1k
rd3 d3_src dac3 1k
rd4 d4_src dac4 1k
rd5 d5_src dac5 1k
rf2 hi fine2 1k

* SKEW CODES
* The first run has the main line at code 0 and the long replica at code 127
* with its extra unit, the second run the main line at 127 and the long
* replica at 0.
vmain_code main_code_src 0 {vdd*main_high}
rmain_code main_code_src main_code 1k
vlong_code long_code_src 0 {vdd*long_high}
rlong_code long_code_src long_code 1k

* LAUNCHES
* One launch every 8 periods, long and main at t0 for three periods, short at
* t1 for two, as the sequencer drives the replicas. Every line node settles
* between edges.
vlong long_src 0 pulse(0 {vdd} {period} {edge} {edge} {3*period-edge} {8*period})
rlong long_src in_long 100
vmain main_src 0 pulse(0 {vdd} {period} {edge} {edge} {3*period-edge} {8*period})
rmain main_src in_main 100
vshort short_src 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period-edge} {8*period})
rshort short_src in_short 100
cin_long in_long 0 9f
cin_main in_main 0 9f
cin_short in_short 0 9f

* DAC AND BIASES
* The main bias has track low, so its filter is bypassed.
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 0 fine2 0 imain irep vdd 0 mootrim_dac
xmain_bias imain 0 pg_main ng_main vddb 0 mootrim_bias
xrep_bias_a irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xrep_bias_b irep 0 pg_rep ng_rep vddb 0 mootrim_bias
cimain imain 0 12f
cirep irep 0 9f
cpg_rep pg_rep 0 9f
cng_rep ng_rep 0 9f

* LINES
xmain in_main out_main main_code main_code main_code main_code main_code main_code main_code 0 0
+ pg_main ng_main vdd vddb 0 mootrim_line
xlong in_long out_long long_code long_code long_code long_code long_code long_code long_code long_code 0
+ pg_rep ng_rep vdd vddb 0 mootrim_line
xshort in_short out_short 0 0 0 0 0 0 0 0 0 pg_rep ng_rep vdd vddb 0 mootrim_line
cmain out_main 0 10f
clong out_long 0 9f
cshort out_short 0 9f

.control
set num_threads=1
* KLU with a 20 ps step ceiling matches the default solver here. A 35 ps
* ceiling moved main_replica_pct by 0.07% and trtol=1 with 100 ps by 0.8%.
option klu
save v(vdd) v(in_main) v(out_main) v(in_long) v(out_long) v(in_short) v(out_short)

* DELAYS
* The third launch is measured. The first launch after the operating point
* is slow, because the off units' bottom plates start at 0 V, and later
* launches still move by about a picosecond each.
let delays_a = vector(6)
let delays_b = vector(6)
tran 5p 50n 0 20p
let half_v = v(vdd)[0]/2
set half = $&half_v
foreach name main long short
  meas tran rise_a_$name trig v(in_$name) val=$half rise=3 targ v(out_$name) val=$half rise=3
  meas tran fall_a_$name trig v(in_$name) val=$half fall=3 targ v(out_$name) val=$half fall=3
end
let delays_a[0] = rise_a_main
let delays_a[1] = rise_a_long
let delays_a[2] = rise_a_short
let delays_a[3] = fall_a_main
let delays_a[4] = fall_a_long
let delays_a[5] = fall_a_short
destroy

alterparam main_high = 1
alterparam long_high = 0
reset
tran 5p 50n 0 20p
let half_v = v(vdd)[0]/2
set half = $&half_v
foreach name main long short
  meas tran rise_b_$name trig v(in_$name) val=$half rise=3 targ v(out_$name) val=$half rise=3
  meas tran fall_b_$name trig v(in_$name) val=$half fall=3 targ v(out_$name) val=$half fall=3
end
let delays_b[0] = rise_b_main
let delays_b[1] = rise_b_long
let delays_b[2] = rise_b_short
let delays_b[3] = fall_b_main
let delays_b[4] = fall_b_long
let delays_b[5] = fall_b_short
destroy

* FIGURES
* The long replica holds 128 units, so the full scale that the loop locks is
* 127/128 of long minus short.
setplot const
let main_fs = delays_b[0] - delays_a[0]
let replica_fs = 127/128*(delays_a[1] - delays_a[2])
let main_replica_pct = 100*(main_fs - replica_fs)/replica_fs
let long_short_pct = 100*(delays_b[1] - delays_b[2])/(delays_a[1] - delays_b[1])
let main_fall_fs = delays_b[3] - delays_a[3]
let replica_fall_fs = 127/128*(delays_a[4] - delays_a[5])
let main_replica_fall_pct = 100*(main_fall_fs - replica_fall_fs)/replica_fall_fs
let long_short_fall_pct = 100*(delays_b[4] - delays_b[5])/(delays_a[4] - delays_b[4])
let main_d0_ns = delays_a[0]*1e9
let main_d127_ns = delays_b[0]*1e9
let long_d127_ns = delays_a[1]*1e9
let long_d0_ns = delays_b[1]*1e9
let short_d0_ns = delays_a[2]*1e9
let short_repeat_ps = (delays_b[2] - delays_a[2])*1e12
print main_replica_pct long_short_pct main_replica_fall_pct long_short_fall_pct
print main_d0_ns main_d127_ns long_d127_ns long_d0_ns short_d0_ns short_repeat_ps
.endc
.end
