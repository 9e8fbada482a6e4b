mootrim DAC transfer over every code and sub-step

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd iref 20u

* CODE PINS
* The code and the sub-step are two swept levels, split into bits by the
* bench.
vcode code 0 0
vsub sub 0 0
bd0 d0_source 0 v = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
bd1 d1_source 0 v = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
bd2 d2_source 0 v = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
bd3 d3_source 0 v = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
bd4 d4_source 0 v = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
bd5 d5_source 0 v = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
bf0 f0_source 0 v = {vdd}*(floor((v(sub) + 0.5)/1) - 2*floor((v(sub) + 0.5)/2))
bf1 f1_source 0 v = {vdd}*(floor((v(sub) + 0.5)/2) - 2*floor((v(sub) + 0.5)/4))
bf2 f2_source 0 v = {vdd}*(floor((v(sub) + 0.5)/4) - 2*floor((v(sub) + 0.5)/8))
bf3 f3_source 0 v = {vdd}*(floor((v(sub) + 0.5)/8) - 2*floor((v(sub) + 0.5)/16))
rd0 d0_source dac0 1k
rd1 d1_source dac1 1k
rd2 d2_source dac2 1k
rd3 d3_source dac3 1k
rd4 d4_source dac4 1k
rd5 d5_source dac5 1k
rf0 f0_source fine0 1k
rf1 f1_source fine1 1k
rf2 f2_source fine2 1k
rf3 f3_source fine3 1k

* LOADS
* Each output sinks from the input diode of a line bias block through an
* ammeter. The replica output feeds two of them in parallel.
vmain load_main imain 0
vrep load_rep irep 0
xload_main load_main load_main vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58
xload_rep_a load_rep load_rep vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58
xload_rep_b load_rep load_rep vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58

xdac iref dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 imain irep vdd 0 mootrim_dac

.control
set num_threads=1
save i(vmain) i(vrep) i(vdd) v(imain) v(irep)

* ALL CODES AND SUB-STEPS
* The code runs inside the sub-step, so entry 64 sub + code holds the
* current at that code and sub-step, and every slice below is contiguous.
dc vcode 0 63 1 vsub 0 15 1
let main = i(vmain)
let rep = i(vrep)

* SIX-BIT CODE
let lsb = (main[63] - main[0])/63
let lsb_rep = (rep[63] - rep[0])/63
let dnl_main = (main[1,63] - main[0,62])/lsb - 1
let dnl_rep = (rep[1,63] - rep[0,62])/lsb_rep - 1
let dnl_lsb = max(vecmax(abs(dnl_main)), vecmax(abs(dnl_rep)))
let inl_main = (main[0,63] - main[0])/lsb - vector(64)
let inl_rep = (rep[0,63] - rep[0])/lsb_rep - vector(64)
let inl_lsb = max(vecmax(abs(inl_main)), vecmax(abs(inl_rep)))

* SUB-STEPS AND MOVES
* A sub-step is 1/8 LSB. A move re-encodes the current, (n, 15) to
* (n + 1, 7) up and (n, 0) to (n - 1, 8) down, and should not change it.
let sub_main = (main[64,1023] - main[0,959])/lsb
let sub_rep = (rep[64,1023] - rep[0,959])/lsb_rep
let up_main = (main[449,511] - main[960,1022])/lsb
let up_rep = (rep[449,511] - rep[960,1022])/lsb_rep
let down_main = (main[512,574] - main[1,63])/lsb
let down_rep = (rep[512,574] - rep[1,63])/lsb_rep
let sub_step_min_lsb = min(vecmin(sub_main), vecmin(sub_rep))
let sub_step_max_lsb = max(vecmax(sub_main), vecmax(sub_rep))
let move_up_min_lsb = min(vecmin(up_main), vecmin(up_rep))
let move_up_max_lsb = max(vecmax(up_main), vecmax(up_rep))
let move_down_min_lsb = min(vecmin(down_main), vecmin(down_rep))
let move_down_max_lsb = max(vecmax(down_main), vecmax(down_rep))
let move_lsb = max(max(vecmax(abs(up_main)), vecmax(abs(up_rep))), max(vecmax(abs(down_main)), vecmax(abs(down_rep))))

* A count through a move must still step the current the right way.
let monotonic = (sub_step_min_lsb gt 0) and (move_lsb lt sub_step_min_lsb)

* CURRENTS
let i0_ua = main[0]*1e6
let i63_ua = main[1023]*1e6
let inom_ua = (main[63] - main[0])/0.8*1e6
let lsb_ua = lsb*1e6
let rep_ratio_error_pct = 100*vecmax(abs(rep/(2*main) - 1))
let vout_min = min(vecmin(v(imain)), vecmin(v(irep)))
let vout_max = max(vecmax(v(imain)), vecmax(v(irep)))
let supply_max_ua = -vecmin(i(vdd))*1e6
print dnl_lsb inl_lsb
print sub_step_min_lsb sub_step_max_lsb monotonic
print move_up_min_lsb move_up_max_lsb move_down_min_lsb move_down_max_lsb move_lsb
print i0_ua i63_ua inom_ua lsb_ua rep_ratio_error_pct vout_min vout_max supply_max_ua
let lsb_value = lsb
let lsb_rep_value = lsb_rep
set lsb_main = $&lsb_value
set lsb_rep = $&lsb_rep_value

* OUTPUT VOLTAGE
* The load supply is swept so that both outputs pass through 0.5 and 1.2 V,
* at the lowest and at the highest current.
alter vcode dc = 0
alter vsub dc = 0
dc vddb 0.8 2.6 0.005
meas dc main_low find i(vmain) when v(imain)=0.5
meas dc main_high find i(vmain) when v(imain)=1.2
meas dc rep_low find i(vrep) when v(irep)=0.5
meas dc rep_high find i(vrep) when v(irep)=1.2
let bottom_main = abs(main_high - main_low)/$lsb_main
let bottom_rep = abs(rep_high - rep_low)/$lsb_rep
set bottom_main = $&bottom_main
set bottom_rep = $&bottom_rep

alter vcode dc = 63
alter vsub dc = 15
dc vddb 0.8 2.6 0.005
meas dc main_low find i(vmain) when v(imain)=0.5
meas dc main_high find i(vmain) when v(imain)=1.2
meas dc rep_low find i(vrep) when v(irep)=0.5
meas dc rep_high find i(vrep) when v(irep)=1.2
let top_main = abs(main_high - main_low)/$lsb_main
let top_rep = abs(rep_high - rep_low)/$lsb_rep
let vout_sens_lsb = max(max(top_main, top_rep), max($bottom_main, $bottom_rep))
print vout_sens_lsb
.endc
.end
