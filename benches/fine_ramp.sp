mootrim DAC fine cell ramp

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u
vd5 d5_source 0 {vdd}
rd5 d5_source dac5 1k

* FINE INPUT
* Rises at 20 ns and falls at 620 ns with a 100 ps edge, far apart so that
* each ramp settles.
vfine fine_source 0 pwl(0 0 20n 0 20.1n {vdd} 620n {vdd} 620.1n 0)
rfine fine_source fine 1k

* LOADS
* Copies of the line's bias diode with the gate load of its 16 starving PMOS
* devices (150 by 0.3 um each), through ammeters.
vmain load_main imain 0
vlong load_long ilong 0
vshort load_short ishort 0
xload_main load_main load_main vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode
xload_long load_long load_long vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode
xload_short load_short load_short vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode
xgate_main vdd load_main vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 m=16 $ 16 starving gates
xgate_long vdd load_long vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 m=16 $ 16 starving gates
xgate_short vdd load_short vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58 m=16 $ 16 starving gates

xdac iref 0 0 0 0 0 dac5 fine imain ilong ishort vdd 0 mootrim_dac

.control
set num_threads=1
option klu
save i(vmain) i(vlong) i(vshort)
tran 0.1n 1220n

* STEP SIZE
meas tran main_start find i(vmain) at=19n
meas tran main_on find i(vmain) at=619n
meas tran main_off find i(vmain) at=1219n
meas tran long_start find i(vlong) at=19n
meas tran long_on find i(vlong) at=619n
meas tran short_start find i(vshort) at=19n
meas tran short_on find i(vshort) at=619n
let fine_step_ua = 1e6*(main_on - main_start)
let steps = vector(3)
let steps[0] = main_on - main_start
let steps[1] = long_on - long_start
let steps[2] = short_on - short_start
let fine_match_pct = 100*(vecmax(steps) - vecmin(steps))/mean(steps)

* TIME CONSTANTS
* Taken from the area between each ramp and its final value, which equals
* the time constant of a single exponential. A 63% crossing would trip on the
* kick that the gate edges couple onto the fine gate.
let rise_gap = (main_on - i(vmain))/(main_on - main_start)
let fall_gap = (i(vmain) - main_off)/(main_on - main_off)
let long_gap = (long_on - i(vlong))/(long_on - long_start)
let short_gap = (short_on - i(vshort))/(short_on - short_start)
meas tran rise_area integ rise_gap from=20.05n to=619n
meas tran fall_area integ fall_gap from=620.05n to=1219n
meas tran long_area integ long_gap from=20.05n to=619n
meas tran short_area integ short_gap from=20.05n to=619n
let tau_rise_ns = rise_area*1e9
let tau_fall_ns = fall_area*1e9
let tau_long_ns = long_area*1e9
let tau_short_ns = short_area*1e9

* KICK AFTER EACH EDGE
let main_current = i(vmain)
meas tran rise_low min main_current from=20.05n to=30n
meas tran fall_low min main_current from=620.05n to=630n
meas tran fall_high max main_current from=620.05n to=630n
let rise_kick_lsb = (rise_low - main_start)/(main_on - main_start)
let fall_kick_lsb = (fall_low - main_off)/(main_on - main_off)
let fall_overshoot_lsb = (fall_high - main_on)/(main_on - main_off)
print fine_step_ua fine_match_pct tau_rise_ns tau_fall_ns tau_long_ns tau_short_ns
print rise_kick_lsb fall_kick_lsb fall_overshoot_lsb
.endc
.end
