mootrim output driver bench at 500 MHz

* SUPPLIES
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0

* LINE OUTPUT
* A copy of the line's two-inverter output buffer, driven through 50 ohm.
vclk src 0 pulse(0 {vdd} 1n 75p 75p 925p 2n)
rclk src clk_in 50
xmn1 mid clk_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp1 mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmn2 line_out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 line_out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=0.15 ad=1.392 as=1.392 pd=10.18 ps=10.18

* DUT
xdut line_out out vdd_dut vss mootrim_driver

* LOAD
* The kit buffer input plus 10 fF of wire, and a light load behind the buffer.
xload out vss vss vdd vdd buffered sky130_fd_sc_hd__buf_4
cwire out vss 10f
cbuffered buffered vss 5f

.control
set num_threads=1
save v(line_out) v(out) v(vdd) i(vdut)
tran 1p 12n
let supply = vecmax(v(vdd))
let half = supply/2
let lo = 0.2*supply
let hi = 0.8*supply
meas tran rise_time trig v(out) val=$&lo rise=3 targ v(out) val=$&hi rise=3
meas tran fall_time trig v(out) val=$&hi fall=3 targ v(out) val=$&lo fall=3
meas tran delay_rise trig v(line_out) val=$&half rise=3 targ v(out) val=$&half rise=3
meas tran delay_fall trig v(line_out) val=$&half fall=3 targ v(out) val=$&half fall=3
meas tran charge integ i(vdut) from=5n to=11n
let edge_rise_ps = rise_time*1e12
let edge_fall_ps = fall_time*1e12
let edge_ps = max(edge_rise_ps, edge_fall_ps)
let delay_ps = max(delay_rise, delay_fall)*1e12
let power_uw = -charge*supply/6e-9*1e6
print edge_ps edge_rise_ps edge_fall_ps delay_ps power_uw
.endc
.end
