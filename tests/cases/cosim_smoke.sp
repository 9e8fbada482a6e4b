mootrim_cal co-simulation smoke test

* The test replaces COSIM_LIB with the absolute path of the library built by make.

* STIMULUS
* Decisions per cal_clk edge: 0 (discarded), then 1 0 1 1 0 1 for code 45,
* then eleven late ones that count the sub-step from 4 to 15 and move the
* code to 46, then 0 (the first reversal) and 1 1.
vrst   rst_src  0 pwl(0 0 10n 0 10.1n 1.8)
vclk   clk_src  0 pulse(0 1.8 20n 100p 100p 7.9n 16n)
vlate  late_src 0 pwl(0 0 28n 0 28.1n 1.8 44n 1.8 44.1n 0 60n 0 60.1n 1.8
+                     92n 1.8 92.1n 0 108n 0 108.1n 1.8 300n 1.8 300.1n 0
+                     316n 0 316.1n 1.8)

* SOURCE IMPEDANCE
rrst   rst_src  rst_n   1k
rclk   clk_src  cal_clk 1k
rlate  late_src late    1k
crst   rst_n    0 20f
cclk   cal_clk  0 20f
clate  late     0 20f

* LOGIC
aadc [late rst_n cal_clk] [din2 din1 din0] adc
acal [din2 din1 din0] [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] cal
adac [dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0]
+    [track locked fine3 fine2 fine1 fine0 dac5 dac4 dac3 dac2 dac1 dac0] dac

.model adc adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
.model dac dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=10p t_fall=10p)
.model cal d_cosim simulation="COSIM_LIB" delay=10p

.control
set num_threads=1
tran 100p 350n
set wr_singlescale
set wr_vecnames
wrdata cosim_smoke.txt v(dac0) v(dac1) v(dac2) v(dac3) v(dac4) v(dac5) v(fine0) v(fine1) v(fine2)
+ v(fine3) v(locked) v(track) v(late) v(cal_clk)
.endc

.end
