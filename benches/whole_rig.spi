* The including deck sets period, range_level, marker_periods and release_periods.

.include $ROOT/spice/mootrim.spice

* KLU and a 100 ps step limit, with trtol at 1 (ngspice lowers it to 1 for
* the XSPICE parts), keep delays within about 5 ps of a 2 ps reference run.
* Device bypass and the default trtol of 7 moved delays by up to 60 ps.
.option klu

.param t_release={release_periods*period}
.param window0={t_release + 70.5*period}
.param edge=50p

* SUPPLIES
vdd vdd 0 {vdd}
vline vdd_line 0 {vdd}
vrep vdd_rep 0 {vdd}
vbias vdd_bias 0 {vdd}
vlogic vdd_logic 0 {vdd}
vload vdd_load 0 {vdd}

* CLOCK AND REFERENCE
* One pulse is cancelled before reset release. The gap marks one pulse
* through the line, so input and output edges pair without a guess of the
* delay. Pulses lost in the line after the operating point must come before
* it, or the gap is lost with them.
vclk clk_pulse 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {0.5*period-edge} {period})
vmark clk_src clk_pulse pulse(0 {-vdd} {marker_periods*period} {edge} {edge} {0.5*period-edge} {1000*period})
rclk clk_src clk_in 50
iref vdd_bias iref 20u

* RESET AND RANGE
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+edge} {vdd})
rrst rst_src rst_n 200
vrange range_src 0 {range_level*vdd}
rrange range_src range 200

* SKEW CODE
* 0, 63, 64 and 127 for eight periods each, changed mid-period, then held at
* 127. The line delay reaches 2.5 periods, so eight periods leave four clean
* edges in each window.
vlow low_src 0 pwl(0 0 {window0+8*period} 0 {window0+8*period+edge} {vdd}
+ {window0+16*period} {vdd} {window0+16*period+edge} 0
+ {window0+24*period} 0 {window0+24*period+edge} {vdd})
vhigh high_src 0 pwl(0 0 {window0+16*period} 0 {window0+16*period+edge} {vdd})
rcode0 low_src code0 100
rcode1 low_src code1 100
rcode2 low_src code2 100
rcode3 low_src code3 100
rcode4 low_src code4 100
rcode5 low_src code5 100
rcode6 high_src code6 100

* DUT
xdut clk_in out code0 code1 code2 code3 code4 code5 code6 range rst_n iref
+ cal_clk late dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 locked track
+ vdd vdd_line vdd_rep vdd_bias 0 mootrim

* OUTPUT LOAD
xload out 0 0 vdd_load vdd_load load_out sky130_fd_sc_hd__buf_4
cwire out 0 10f

* CALIBRATION LOGIC
* The logic's input pins and their wiring
ccal_clk cal_clk 0 5f
clate late 0 5f
crst rst_n 0 5f
abridge_in [cal_clk rst_n late] [d_cal_clk d_rst_n d_late] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
acal [d_late d_rst_n d_cal_clk]
+ [d_track d_locked d_fine3 d_fine2 d_fine1 d_fine0 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cosim/mootrim_cal_cosim.so" delay=10p
abridge_out [d_dac0 d_dac1 d_dac2 d_dac3 d_dac4 d_dac5 d_fine0 d_fine1 d_fine2 d_fine3 d_locked d_track]
+ [q_dac0 q_dac1 q_dac2 q_dac3 q_dac4 q_dac5 q_fine0 q_fine1 q_fine2 q_fine3 q_locked q_track] logic_out
* An unknown logic output reads 0, so the operating point starts with every
* DAC bit low. With the default mid-rail level the operating point fell into
* a state with every logic-driven pin at mid-rail and the DAC reference wrong.
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)

* The logic's output cells, as synthesis would place them
xbuf0 q_dac0 0 0 vdd_logic vdd_logic dac0 sky130_fd_sc_hd__buf_2
xbuf1 q_dac1 0 0 vdd_logic vdd_logic dac1 sky130_fd_sc_hd__buf_2
xbuf2 q_dac2 0 0 vdd_logic vdd_logic dac2 sky130_fd_sc_hd__buf_2
xbuf3 q_dac3 0 0 vdd_logic vdd_logic dac3 sky130_fd_sc_hd__buf_2
xbuf4 q_dac4 0 0 vdd_logic vdd_logic dac4 sky130_fd_sc_hd__buf_2
xbuf5 q_dac5 0 0 vdd_logic vdd_logic dac5 sky130_fd_sc_hd__buf_2
xbuf6 q_fine0 0 0 vdd_logic vdd_logic fine0 sky130_fd_sc_hd__buf_2
xbuf7 q_fine1 0 0 vdd_logic vdd_logic fine1 sky130_fd_sc_hd__buf_2
xbuf8 q_fine2 0 0 vdd_logic vdd_logic fine2 sky130_fd_sc_hd__buf_2
xbuf9 q_fine3 0 0 vdd_logic vdd_logic fine3 sky130_fd_sc_hd__buf_2
xbuf10 q_locked 0 0 vdd_logic vdd_logic locked sky130_fd_sc_hd__buf_2
xbuf11 q_track 0 0 vdd_logic vdd_logic track sky130_fd_sc_hd__buf_2
