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

* CODES AT FOUR SUB-STEPS
* With mismatch every sweep point needs gmin stepping, about 0.2 s a point,
* so the code runs only at the sub-steps that the moves use (0, 7, 8 and 15),
* and every sub-step only at four spread codes. Entry 64 k + code of each
* vector holds the code at the k-th sub-step of its sweep.
dc vcode 0 63 1 vsub 0 15 15
let ends_main = i(vmain)
let ends_rep = i(vrep)
let ends_vout = min(vecmin(v(imain)), vecmin(v(irep)))
let ends_vtop = max(vecmax(v(imain)), vecmax(v(irep)))
let ends_supply = -vecmin(i(vdd))
let ends_ratio = vecmax(abs(i(vrep)/(2*i(vmain)) - 1))
set ends = $curplot
dc vcode 0 63 1 vsub 7 8 1
let middle_main = i(vmain)
let middle_rep = i(vrep)
let middle_vout = min(vecmin(v(imain)), vecmin(v(irep)))
let middle_vtop = max(vecmax(v(imain)), vecmax(v(irep)))
let middle_supply = -vecmin(i(vdd))
let middle_ratio = vecmax(abs(i(vrep)/(2*i(vmain)) - 1))
set middle = $curplot

* SUB-STEPS AT FOUR CODES
* Entry 16 k + sub-step holds the k-th code, 0, 21, 42 and 63.
dc vsub 0 15 1 vcode 0 63 21
let steps_main = i(vmain)
let steps_rep = i(vrep)
let main_sub = (steps_main[1,63] - steps_main[0,62])
let rep_sub = (steps_rep[1,63] - steps_rep[0,62])
let vout_min = min(min(vecmin(v(imain)), vecmin(v(irep))), min({$ends}.ends_vout, {$middle}.middle_vout))
let vout_max = max(max(vecmax(v(imain)), vecmax(v(irep))), max({$ends}.ends_vtop, {$middle}.middle_vtop))
let supply_max_ua = max(-vecmin(i(vdd)), max({$ends}.ends_supply, {$middle}.middle_supply))*1e6
let steps_ratio = vecmax(abs(i(vrep)/(2*i(vmain)) - 1))
let rep_ratio_error_pct = 100*max(steps_ratio, max({$ends}.ends_ratio, {$middle}.middle_ratio))
let at0 = {$ends}.ends_main[0,63]
let at15 = {$ends}.ends_main[64,127]
let at7 = {$middle}.middle_main[0,63]
let at8 = {$middle}.middle_main[64,127]
let rep0 = {$ends}.ends_rep[0,63]
let rep15 = {$ends}.ends_rep[64,127]
let rep7 = {$middle}.middle_rep[0,63]
let rep8 = {$middle}.middle_rep[64,127]

* SIX-BIT CODE
let lsb = (at0[63] - at0[0])/63
let lsb_rep = (rep0[63] - rep0[0])/63
let dnl_main = (at0[1,63] - at0[0,62])/lsb - 1
let dnl_rep = (rep0[1,63] - rep0[0,62])/lsb_rep - 1
let dnl_lsb = max(vecmax(abs(dnl_main)), vecmax(abs(dnl_rep)))
let inl_main = (at0 - at0[0])/lsb - vector(64)
let inl_rep = (rep0 - rep0[0])/lsb_rep - vector(64)
let inl_lsb = max(vecmax(abs(inl_main)), vecmax(abs(inl_rep)))

* SUB-STEPS AND MOVES
* A sub-step is 1/8 LSB. A move re-encodes the current, (n, 15) to
* (n + 1, 7) up and (n, 0) to (n - 1, 8) down, and should not change it.
* The differences across the joins of the sub-step sweep (entries 15, 31
* and 47) are code changes and are dropped.
let sub_step_min_lsb = 1e9
let sub_step_max_lsb = -1e9
foreach code 0 1 2 3
  let first = 16*$code
  let last = first + 14
  let step_main = main_sub[$&first,$&last]/lsb
  let step_rep = rep_sub[$&first,$&last]/lsb_rep
  let sub_step_min_lsb = min(sub_step_min_lsb, min(vecmin(step_main), vecmin(step_rep)))
  let sub_step_max_lsb = max(sub_step_max_lsb, max(vecmax(step_main), vecmax(step_rep)))
end
let up_main = (at7[1,63] - at15[0,62])/lsb
let up_rep = (rep7[1,63] - rep15[0,62])/lsb_rep
let down_main = (at8[0,62] - at0[1,63])/lsb
let down_rep = (rep8[0,62] - rep0[1,63])/lsb_rep
let move_up_min_lsb = min(vecmin(up_main), vecmin(up_rep))
let move_up_max_lsb = max(vecmax(up_main), vecmax(up_rep))
let move_down_min_lsb = min(vecmin(down_main), vecmin(down_rep))
let move_down_max_lsb = max(vecmax(down_main), vecmax(down_rep))
let move_lsb = max(max(vecmax(abs(up_main)), vecmax(abs(up_rep))), max(vecmax(abs(down_main)), vecmax(abs(down_rep))))

* A count through a move must still step the current the right way.
let monotonic = (sub_step_min_lsb gt 0) and (move_lsb lt sub_step_min_lsb)

* CURRENTS
let i0_ua = at0[0]*1e6
let i63_ua = at15[63]*1e6
let inom_ua = (at0[63] - at0[0])/0.8*1e6
let lsb_ua = lsb*1e6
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
dc vddb 0.8 2.6 0.02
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
dc vddb 0.8 2.6 0.02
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
