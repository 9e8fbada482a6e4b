mootrim main line after a skew-code step, against the replica pair

* Lock code of the DAC at each corner, from the survey
.param lockcode = {vdd < 1.7 ? 59 : vdd > 1.9 ? 9 : 20}
.param period=2n
.param edge=50p
.param t_track=150n
.param t_step=300n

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

* MAIN CLOCK
* Pulse 4 is left out, so input and output edges pair from the gap. The first
* two pulses after the operating point can be lost in the line.
vclk clk_pulse 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
vmark clk_src clk_pulse pulse(0 {-vdd} {4.5*period} {edge} {edge} {0.5*period-edge} {10000*period})
rclk clk_src clock 50

* FILTER AND SKEW CODE
* The filter engages once the main bias has followed the DAC. The code steps
* from 0 to 64 and six periods later to 127, because a step of a whole
* period in one go could not be told from a lost pulse.
vtrack track_src 0 pwl(0 0 {t_track} 0 {t_track+edge} {vdd})
rtrack track_src track 1k
vhigh high_src 0 pwl(0 0 {t_step} 0 {t_step+edge} {vdd})
rhigh high_src code6 100
vlow low_src 0 pwl(0 0 {t_step+6*period} 0 {t_step+6*period+edge} {vdd})
rlow low_src code 100

* REPLICA LAUNCHES
* One measurement every 8 periods, long at t0 and short at t1, as the sequencer does.
vlong long_src 0 pulse(0 {vdd} {period} {edge} {edge} {3*period} {8*period})
rlong long_src long_in 100
vshort short_src 0 pulse(0 {vdd} {2*period} {edge} {edge} {2*period} {8*period})
rshort short_src short_in 100

* DAC, BIASES AND LINES
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 0 0 fine2 0 imain irep vdd 0 mootrim_dac
xmain_bias imain track pg_main ng_main vddb 0 mootrim_bias
xrep_bias_a irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xrep_bias_b irep 0 pg_rep ng_rep vddb 0 mootrim_bias
xmain clock main_out code code code code code code code6 0 0 pg_main ng_main vdd vddb 0 mootrim_line
xlong long_in long_out hi hi hi hi hi hi hi hi 0 pg_rep ng_rep vdd vddb 0 mootrim_line
xshort short_in short_out 0 0 0 0 0 0 0 0 0 pg_rep ng_rep vdd vddb 0 mootrim_line
cimain imain 0 12f
cirep irep 0 9f
cpg_rep pg_rep 0 9f
cng_rep ng_rep 0 9f
cmain main_out 0 10f
clong long_out 0 10f
cshort short_out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option klu trtol=1
save clock main_out code code6 long_in long_out short_in short_out track
tran 10p 800n 0 100p
wrdata main_step.dat clock main_out code code6 long_in long_out short_in short_out track
.endc
.end
