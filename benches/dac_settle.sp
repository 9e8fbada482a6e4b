mootrim DAC settling after sub-step, move and search writes

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vdd iref 20u

* CODE WRITES
* One write every 50 ns with 100 ps edges, as code/sub-step:
* 31/15, 32/7 (move up, same current), 32/8 and 32/7 (sub-step up and down
* across fine3), 32/1, 31/8 (count down through a move), 31/14, 32/7 (count
* up through a move), 32/0, 48/0 and 40/0 (search steps of 16 and 8 codes).
vd0 d0_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
vd1 d1_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
vd2 d2_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0)
vd3 d3_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0 500n 0 500.1n {vdd})
vd4 d4_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 250n 0 250.1n {vdd} 350n {vdd} 350.1n 0 450n 0 450.1n {vdd}
+                   500n {vdd} 500.1n 0)
vd5 d5_source 0 pwl(0 0 50n 0 50.1n {vdd} 250n {vdd} 250.1n 0 350n 0 350.1n {vdd})
vf0 f0_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 250n {vdd} 250.1n 0 350n 0 350.1n {vdd}
+                   400n {vdd} 400.1n 0)
vf1 f1_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd}
+                   400n {vdd} 400.1n 0)
vf2 f2_source 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 150n 0 150.1n {vdd} 200n {vdd} 200.1n 0 300n 0 300.1n {vdd}
+                   400n {vdd} 400.1n 0)
vf3 f3_source 0 pwl(0 {vdd} 50n {vdd} 50.1n 0 100n 0 100.1n {vdd} 150n {vdd} 150.1n 0 250n 0 250.1n {vdd}
+                   350n {vdd} 350.1n 0)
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
* The input diode of a line bias block on each output, two on the replica
* output, through ammeters.
vmain load_main imain 0
vrep load_rep irep 0
xload_main load_main load_main vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58
xload_rep_a load_rep load_rep vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58
xload_rep_b load_rep load_rep vddb vddb sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58

xdac iref dac0 dac1 dac2 dac3 dac4 dac5 fine0 fine1 fine2 fine3 imain irep vdd 0 mootrim_dac

.control
set num_threads=1
save i(vmain) i(vrep)
tran 10p 550n

* SETTLED CURRENTS
* Each write is judged 49 ns later, and the one before it 1 ns before it.
let settled_main = vector(11)
let settled_rep = vector(11)
let ahead_main = vector(10)
let ahead_rep = vector(10)
let main_current = i(vmain)
let rep_current = i(vrep)
let k = 0
while k < 11
  let t_settled = 50e-9*k + 49e-9
  set t_settled = $&t_settled
  meas tran value_main find main_current at=$t_settled
  meas tran value_rep find rep_current at=$t_settled
  let settled_main[k] = value_main
  let settled_rep[k] = value_rep
  if k gt 0
    let t_ahead = 50e-9*k + 8e-9
    set t_ahead = $&t_ahead
    meas tran early_main find main_current at=$t_ahead
    meas tran early_rep find rep_current at=$t_ahead
    let ahead_main[k - 1] = early_main
    let ahead_rep[k - 1] = early_rep
  end
  let k = k + 1
end

* STEPS
* The LSB comes from the 16-code search write, 32/0 to 48/0. A move should
* not change the current, and a count through a move is one sub-step.
let lsb = (settled_main[9] - settled_main[8])/16
let lsb_rep = (settled_rep[9] - settled_rep[8])/16
let move_up_lsb = (settled_main[1] - settled_main[0])/lsb
let move_up_rep_lsb = (settled_rep[1] - settled_rep[0])/lsb_rep
let sub_up_lsb = (settled_main[2] - settled_main[1])/lsb
let sub_down_lsb = (settled_main[2] - settled_main[3])/lsb
let count_down_move_lsb = (settled_main[4] - settled_main[5])/lsb
let count_up_move_lsb = (settled_main[7] - settled_main[6])/lsb
let search_16_codes = (settled_main[9] - settled_main[8])/lsb
let search_8_codes = (settled_main[9] - settled_main[10])/lsb

* SETTLING
* Error 8 ns (four 2 ns periods) after each write, in LSB of its own output.
* Writes 1 to 7 are those of tracking.
let error_main = (ahead_main - settled_main[1,10])/lsb
let error_rep = (ahead_rep - settled_rep[1,10])/lsb_rep
let settle_error_lsb = max(vecmax(abs(error_main)), vecmax(abs(error_rep)))
let sub_settle_error_lsb = max(vecmax(abs(error_main[0,6])), vecmax(abs(error_rep[0,6])))
print move_up_lsb move_up_rep_lsb sub_up_lsb sub_down_lsb count_down_move_lsb count_up_move_lsb
print search_16_codes search_8_codes settle_error_lsb sub_settle_error_lsb
.endc
.end
