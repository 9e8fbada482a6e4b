whole: mootrim locking in the fast range, logic in d_cosim

.param period=2n
.param range_level=0
* The first two pulses after the operating point are lost in the fast range,
* so the marker is pulse 4.
.param marker_periods=4.5
.param release_periods=7.25
.include $ROOT/benches/whole_rig.spi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_in out rst_n locked track late cal_clk dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 code0 code6
+ xdut.long_in xdut.long_out xdut.short_in xdut.short_out
+ vdd#branch vline#branch vrep#branch vbias#branch vlogic#branch
tran 10p 530n 0 100p
* Replica nodes under the top's names
let long_in = xdut.long_in
let long_out = xdut.long_out
let short_in = xdut.short_in
let short_out = xdut.short_out
wrdata whole.dat clk_in out rst_n locked track late cal_clk dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 code0 code6
+ long_in long_out short_in short_out
+ vdd#branch vline#branch vrep#branch vbias#branch vlogic#branch
.endc
.end
