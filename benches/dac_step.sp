mootrim DAC step into the three lines

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vhi hi 0 {vdd}
iref vdd iref 20u

* CLOCK AND LAUNCHES
* One measurement every 8 periods of 2 ns: the long replica is launched at t0,
* the short one at t1, both fall at t3 and the code is written at t4.
vclock clock_source 0 pulse(0 {vdd} 0.5n 50p 50p 0.95n 2n)
rclock clock_source clock 100
vlong long_source 0 pulse(0 {vdd} 0 50p 50p 5.95n 16n)
rlong long_source long_in 100
vshort short_source 0 pulse(0 {vdd} 2n 50p 50p 3.95n 16n)
rshort short_source short_in 100

* DAC CODE 32, 48 AT 24 NS, 40 AT 104 NS
* Each code is held for five launches, so the last one shows the settled delay.
vdac3 dac3_source 0 pwl(0 0 104n 0 104.1n {vdd})
vdac4 dac4_source 0 pwl(0 0 24n 0 24.1n {vdd} 104n {vdd} 104.1n 0)
vdac5 dac5_source 0 {vdd}
rdac3 dac3_source dac3 1k
rdac4 dac4_source dac4 1k
rdac5 dac5_source dac5 1k

* DAC AND LINES
* The main line runs at code 64 from its own bias with the filter bypassed,
* and the two replicas share one bias fed from the replica output.
xdac iref 0 0 0 dac3 dac4 dac5 0 0 0 0 imain irep vdd 0 mootrim_dac
xmain_bias imain 0 pg_main ng_main vddb 0 mootrim_bias
xrep_bias_a irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xrep_bias_b irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xmain clock main_out 0 0 0 0 0 0 hi 0 0 pg_main ng_main vdd vddb 0 mootrim_line
xlong long_in long_out hi hi hi hi hi hi hi hi 0 pg_rep ng_rep vdd vddb 0 mootrim_line
xshort short_in short_out 0 0 0 0 0 0 0 0 0 pg_rep ng_rep vdd vddb 0 mootrim_line
cmain main_out 0 10f
clong long_out 0 10f
cshort short_out 0 10f
cpg_rep pg_rep 0 9f
cng_rep ng_rep 0 9f

.control
set num_threads=1
* KLU with device bypass and a 100 ps step ceiling runs about 2.5 times
* faster than the default solver, and moves the delays by well under a code.
option klu bypass=1
save v(vdd) v(long_in) v(long_out) v(short_in) v(short_out)
op
let half_v = v(vdd)/2
set half = $&half_v
tran 10p 176n 0 100p

* DELAY PER LAUNCH
let long_delay = vector(11)
let short_delay = vector(11)
let m = 0
while m < 11
  let start = 16e-9*m - 0.1e-9
  let start_short = start + 2e-9
  if m = 0
    let start = 0
  end
  set start = $&start
  set start_short = $&start_short
  meas tran long_launch trig v(long_in) val=$half rise=1 td=$start targ v(long_out) val=$half rise=1 td=$start
  meas tran short_launch trig v(short_in) val=$half rise=1 td=$start_short targ v(short_out) val=$half rise=1 td=$start_short
  let long_delay[m] = long_launch
  let short_delay[m] = short_launch
  let m = m + 1
end
print long_delay short_delay

* RESIDUAL IN CODES
* Launch 0 sees the discharged bottom plates. Launches 2 and 7 are the first
* after the writes of 48 and 40, and launches 5 and 10 give the settled delays.
let long_per_code = (long_delay[5] - long_delay[10])/8
let short_per_code = (short_delay[5] - short_delay[10])/8
let difference = long_delay - short_delay
let difference_per_code = (difference[5] - difference[10])/8
let residual_long_48 = (long_delay[2] - long_delay[5])/long_per_code
let residual_long_40 = (long_delay[7] - long_delay[10])/long_per_code
let residual_short_48 = (short_delay[2] - short_delay[5])/short_per_code
let residual_short_40 = (short_delay[7] - short_delay[10])/short_per_code
let residual_48 = (difference[2] - difference[5])/difference_per_code
let residual_40 = (difference[7] - difference[10])/difference_per_code
let drift = vector(4)
let drift[0] = (long_delay[4] - long_delay[5])/long_per_code
let drift[1] = (long_delay[9] - long_delay[10])/long_per_code
let drift[2] = (short_delay[4] - short_delay[5])/short_per_code
let drift[3] = (short_delay[9] - short_delay[10])/short_per_code
let settle_drift_code = vecmax(abs(drift))
let replicas = vector(4)
let replicas[0] = residual_long_48
let replicas[1] = residual_long_40
let replicas[2] = residual_short_48
let replicas[3] = residual_short_40
let residual_code = vecmax(abs(replicas))
let pair = vector(2)
let pair[0] = residual_48
let pair[1] = residual_40
let residual_difference_code = vecmax(abs(pair))
let long_ps_per_code = -long_per_code*1e12
let short_ps_per_code = -short_per_code*1e12
let ps_per_code = -difference_per_code*1e12
print residual_long_48 residual_long_40 residual_short_48 residual_short_40
print long_ps_per_code short_ps_per_code ps_per_code
print residual_difference_code residual_code settle_drift_code
.endc
.end
