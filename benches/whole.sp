whole: mootrim locking in the fast range, logic in d_cosim

.param period=2n
.param range_level=0
.include $ROOT/benches/whole_rig.spi

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk_in out rst_n locked fine late cal_clk dac0 dac1 dac2 dac3 dac4 dac5 code0 code6 vdd#branch vline#branch vrep#branch vbias#branch
tran 10p 530n 0 100p
wrdata whole.dat clk_in out rst_n locked fine late cal_clk dac0 dac1 dac2 dac3 dac4 dac5 code0 code6 vdd#branch vline#branch vrep#branch vbias#branch
.endc
.end
