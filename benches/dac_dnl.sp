mootrim DAC transfer over every code, with the sub-step at 0

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd iref 20u

* CODE PINS
* The code is a swept level, split into bits by the bench. The sub-step
* level stays at 0.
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

* ALL CODES
* With mismatch every sweep point needs gmin stepping, so this bench sweeps
* only the 64 codes that its row reads. The sub-steps, the moves and the
* output voltage are in dac_steps.
dc vcode 0 63 1
let main = i(vmain)
let rep = i(vrep)

* SIX-BIT CODE
let lsb = (main[63] - main[0])/63
let lsb_rep = (rep[63] - rep[0])/63
let dnl_main = (main[1,63] - main[0,62])/lsb - 1
let dnl_rep = (rep[1,63] - rep[0,62])/lsb_rep - 1
let dnl_lsb = max(vecmax(abs(dnl_main)), vecmax(abs(dnl_rep)))
let inl_main = (main - main[0])/lsb - vector(64)
let inl_rep = (rep - rep[0])/lsb_rep - vector(64)
let inl_lsb = max(vecmax(abs(inl_main)), vecmax(abs(inl_rep)))

* CURRENTS AT SUB-STEP 0
let i0_ua = main[0]*1e6
let i63_ua = main[63]*1e6
let inom_ua = (main[63] - main[0])/0.8*1e6
let lsb_ua = lsb*1e6
let rep_ratio_error_pct = 100*vecmax(abs(rep/(2*main) - 1))
let vout_min = min(vecmin(v(imain)), vecmin(v(irep)))
let vout_max = max(vecmax(v(imain)), vecmax(v(irep)))
let supply_max_ua = -vecmin(i(vdd))*1e6
print dnl_lsb inl_lsb
print i0_ua i63_ua inom_ua lsb_ua rep_ratio_error_pct vout_min vout_max supply_max_ua
.endc
.end
