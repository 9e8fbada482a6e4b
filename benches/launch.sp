mootrim launch sequencer bench at 500 MHz

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* CLOCK
vclk src 0 pulse(0 {vdd} 1n 75p 75p 925p 2n)
rclk src clk_in 50
xrx clk_in ck vdd vss mootrim_rx
cline ck vss 15f

* RESET
* Release falls between clock edges, and a second assertion at 40.5 ns checks the asynchronous path.
vrst rst_src 0 pwl(0 0 6.5n 0 6.6n {vdd} 40.5n {vdd} 40.6n 0)
rrst rst_src rst_n 1k

* DUT
xdut ck rst_n long short cal_clk vdd_dut vss mootrim_launch

* LOADS
* Replica line inputs and the logic input behind cal_clk.
clong long vss 15f
cshort short vss 15f
ccal cal_clk vss 5f

.control
set num_threads=1
save v(ck) v(rst_n) v(long) v(short) v(cal_clk) v(vdd) i(vdut)
tran 1.7p 44n
let supply = vecmax(v(vdd))
let half = supply/2
let period = 2e-9

* RESET WINDOW
meas tran release when v(rst_n)=$&half rise=1
meas tran long_reset max v(long) from=0.2n to=$&release
meas tran short_reset max v(short) from=0.2n to=$&release
meas tran cal_reset max v(cal_clk) from=0.2n to=$&release
meas tran assert when v(rst_n)=$&half fall=1
meas tran cal_clear when v(cal_clk)=$&half fall=1 td=$&assert
let reassert = assert + 1e-9
meas tran long_after max v(long) from=$&reassert to=44n
meas tran short_after max v(short) from=$&reassert to=44n
meas tran cal_after max v(cal_clk) from=$&reassert to=44n
let reset_leak = vecmax(long_reset) gt 0.1*supply
let reset_leak = reset_leak + (short_reset gt 0.1*supply) + (cal_reset gt 0.1*supply)
let reset_leak = reset_leak + (long_after gt 0.1*supply) + (short_after gt 0.1*supply) + (cal_after gt 0.1*supply)

* EDGES
meas tran ck_first when v(ck)=$&half rise=1 td=$&release
meas tran long1 when v(long)=$&half rise=1
meas tran short1 when v(short)=$&half rise=1
meas tran long2 when v(long)=$&half rise=2
meas tran short2 when v(short)=$&half rise=2
meas tran longfall1 when v(long)=$&half fall=1
meas tran shortfall1 when v(short)=$&half fall=1
meas tran cal1 when v(cal_clk)=$&half rise=1
meas tran calfall1 when v(cal_clk)=$&half fall=1
meas tran cal2 when v(cal_clk)=$&half rise=2

* FIGURES
meas tran charge integ i(vdut) from=22n to=38n
let power_uw = -charge*supply/16e-9*1e6
let long_cycle = floor((long1 - ck_first)/period) + 1
let short_cycle = floor((short1 - ck_first)/period) + 1
let fall_cycle = floor((longfall1 - ck_first)/period) + 1
let cal_cycle = floor((cal1 - ck_first)/period) + 1
let cal_fall_cycle = floor((calfall1 - ck_first)/period) + 1
let spacing1_ps = abs(short1 - long1 - period)*1e12
let spacing2_ps = abs(short2 - long2 - period)*1e12
let launch_spacing_err_ps = max(spacing1_ps, spacing2_ps)
let fall_skew_ps = abs(shortfall1 - longfall1)*1e12
let cal_period_ns = (cal2 - cal1)*1e9
let cal_high_ns = (calfall1 - cal1)*1e9
let launch_delay_ps = (long1 - ck_first - (long_cycle - 1)*period)*1e12
let cal_delay_ps = (cal1 - ck_first - (cal_cycle - 1)*period)*1e12
let reset_clear_ps = (cal_clear - assert)*1e12
print reset_leak reset_clear_ps long_cycle short_cycle fall_cycle cal_cycle cal_fall_cycle
print power_uw launch_spacing_err_ps fall_skew_ps launch_delay_ps cal_delay_ps cal_period_ns cal_high_ns
.endc
.end
