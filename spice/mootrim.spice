* Estimated wire loads: 0.15 fF per um of met2/met3 route, with the three
* lines placed side by side on a 60 um pitch and the small blocks between them.

.subckt mootrim clk_in out code0 code1 code2 code3 code4 code5 code6 range rst_n iref
+ cal_clk late dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 locked track
+ vdd vdd_line vdd_rep vdd_bias vss

* RECEIVER
xrx clk_in ck vdd vss mootrim_rx
cwck ck vss 30f              $ 200 um: to the main line, both launch flops and the sequencer

* MAIN LINE
* Its own bias block filters the DAC current once track is high.
xmain_bias imain track pg_main ng_main vdd_bias vss mootrim_bias
xmain ck line_out code0 code1 code2 code3 code4 code5 code6 vss range pg_main ng_main
+ vdd_line vdd_bias vss mootrim_line
cwline_out line_out vss 3f   $ 20 um to the driver

* REPLICAS
* The long replica holds all 127 code units and the extra unit, the short one
* none. Two bias blocks in parallel, fed twice the main current, make one
* diode for both, so the pair differs only by its starving devices.
xrep_bias_a irep vss pg_rep ng_rep vdd_bias vss mootrim_bias
xrep_bias_b irep vss pg_rep ng_rep vdd_bias vss mootrim_bias
xlong long_in long_out vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias vdd_bias
+ range pg_rep ng_rep vdd_rep vdd_bias vss mootrim_line
xshort short_in short_out vss vss vss vss vss vss vss vss
+ range pg_rep ng_rep vdd_rep vdd_bias vss mootrim_line
cwlong_in long_in vss 9f     $ 60 um from the launch flops, equal for both
cwshort_in short_in vss 9f
cwlong_out long_out vss 9f   $ 60 um to the arbiter, equal for both
cwshort_out short_out vss 9f
cwpg_rep pg_rep vss 9f       $ 60 um between the two replicas
cwng_rep ng_rep vss 9f

* CALIBRATION LOOP
xlaunch ck rst_n long_in short_in cal_clk vdd vss mootrim_launch
xarbiter long_out short_out late vdd vss mootrim_arbiter
xdac iref dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 imain irep vdd_bias vss mootrim_dac
cwimain imain vss 12f        $ 80 um to the main line's bias
cwirep irep vss 9f

* OUTPUT
xdriver line_out out vdd vss mootrim_driver

.ends
