mootrim line at 500 MHz: code 127 at the lock current and at 0.85 times it, code 0 at the lock current

* SUPPLIES
* Each line has its own supply source, so the code-127 line's power is read
* from its source alone.
vbias vddb 0 {vdd}
vnom vdd_nom 0 {vdd}
vlow vdd_low 0 {vdd}
vzero vdd_zero 0 {vdd}
vdrive vdd_drive 0 {vdd}
vhi hi 0 {vdd}

* CLOCK
.param period=2n
.param edge=50p
* One wide pulse comes first. Off units leave the first falling edges slow
* after the operating point, which can swallow a 1 ns pulse, and the wide
* one pairs input and output edges for the delay measurement.
vwide clk_src wide_src pwl(0 0 1n 0 {1n+edge} {vdd} 5n {vdd} {5n+edge} 0)
vclk wide_src 0 pulse(0 {vdd} 10n {edge} {edge} {0.5*period-edge} {period})
rnom clk_src clk_nom 50
rlow clk_src clk_low 50
rzero clk_src clk_zero 50

* BIAS CURRENTS
* Lock currents at each corner from the survey. Each bench current enters an
* NMOS diode, and the mirror outputs sink the bias blocks' input currents.
.param ilock={vdd < 1.7 ? 108.2u : vdd > 1.9 ? 52.8u : 66.4u}
iref_nom vddb ref_nom {ilock}
iref_low vddb ref_low {0.85*ilock}
xref_nom ref_nom ref_nom 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xref_low ref_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_nom sink_nom ref_nom 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_zero sink_zero ref_nom 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmir_low sink_low ref_low 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_nom ibias_nom sink_nom 0
vsense_low ibias_low sink_low 0
vsense_zero ibias_zero sink_zero 0

* BIAS BLOCKS, TRACK LOW
xbias_nom ibias_nom 0 pg_nom ng_nom vddb 0 mootrim_bias
xbias_low ibias_low 0 pg_low ng_low vddb 0 mootrim_bias
xbias_zero ibias_zero 0 pg_zero ng_zero vddb 0 mootrim_bias

* LINES
xnom clk_nom out_nom hi hi hi hi hi hi hi 0 0 pg_nom ng_nom vdd_nom vddb 0 mootrim_line
xlow clk_low out_low hi hi hi hi hi hi hi 0 0 pg_low ng_low vdd_low vddb 0 mootrim_line
xzero clk_zero out_zero 0 0 0 0 0 0 0 0 0 pg_zero ng_zero vdd_zero vddb 0 mootrim_line

* LOADS
xdrv_nom out_nom drv_nom vdd_drive 0 mootrim_driver
xdrv_low out_low drv_low vdd_drive 0 mootrim_driver
xdrv_zero out_zero drv_zero vdd_drive 0 mootrim_driver
cdrv_nom drv_nom 0 10f
cdrv_low drv_low 0 10f
cdrv_zero drv_zero 0 10f

.option klu
.control
set num_threads=1
save hi clk_nom clk_low clk_zero out_nom out_low out_zero vsense_nom#branch vsense_low#branch vnom#branch
+ xlow.n1 xlow.n2 xlow.n3 xlow.n4 xlow.n5 xlow.n6 xlow.n7 xlow.n8 xlow.n9 xlow.n10 xlow.n11 xlow.n12
+ xlow.n13 xlow.n14 xlow.n15 xlow.n16 xnom.n8 xnom.n9
tran 2p 60n 0 20p

* Steady state is taken over eight periods, from 16 periods after the
* first edge of the clock.
let period = 2e-9
let half = v(hi)[0]/2
let low_mark = 0.1*v(hi)[0]
let high_mark = 0.9*v(hi)[0]
let start = 10e-9 + 16*period
let stop = start + 8*period

* CURRENTS
meas tran ibias_nom avg i(vsense_nom) from=$&start to=$&stop
meas tran ibias_low avg i(vsense_low) from=$&start to=$&stop
let ibias_ua = ibias_nom*1e6
let ibias_low_ua = ibias_low*1e6
print ibias_ua ibias_low_ua

* LOST PULSES
* Output rising edges over the eight steady-state periods, for the code-127
* line at 0.85 times and at the lock current and for the code-0 line. A
* failed meas keeps its old value, so every edge time is preset to -1.
let lost = vector(3)
let index = 0
foreach line low nom zero
  let count = 0
  let k = 1
  while k le 10
    let edge_time = -1
    meas tran edge_time when v(out_$line)=$&half rise=$&k td=$&start
    if edge_time gt 0
      if edge_time lt stop
        let count = count + 1
      end
    end
    let k = k + 1
  end
  let lost[index] = 8 - count
  let index = index + 1
end
let lost_pulses = lost[0]
let lost_pulses_nominal = lost[1]
let lost_pulses_zero = lost[2]
print lost_pulses lost_pulses_nominal lost_pulses_zero

* HIGH TIME ALONG THE CHAIN AT 0.85 TIMES
* Every starved node and the output must still pulse. A node without a
* pulse leaves min_high_ns unprinted, and the reason is printed instead.
let min_high = 1
let silent = 0
foreach node xlow.n1 xlow.n2 xlow.n3 xlow.n4 xlow.n5 xlow.n6 xlow.n7 xlow.n8 xlow.n9 xlow.n10 xlow.n11 xlow.n12 xlow.n13 xlow.n14 xlow.n15 xlow.n16 out_low
  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when v($node)=$&half rise=1 td=$&start
  if rise_time gt 0
    meas tran fall_time when v($node)=$&half fall=1 td=$&rise_time
  end
  if fall_time gt rise_time
    let width = fall_time - rise_time
    if width lt min_high
      let min_high = width
    end
  else
    echo "no pulse at $node"
    let silent = silent + 1
  end
end
if silent eq 0
  let min_high_ns = min_high*1e9
  print min_high_ns
end

* OUTPUT DUTY
* Four high times of the output, at 0.85 times and at the lock current.
let index = 0
foreach line low nom
  let total = 0
  let edge_time = start
  let k = 0
  while k lt 4
    let rise_time = -1
    let fall_time = -1
    meas tran rise_time when v(out_$line)=$&half rise=1 td=$&edge_time
    if rise_time gt 0
      meas tran fall_time when v(out_$line)=$&half fall=1 td=$&rise_time
    end
    if fall_time gt rise_time
      let total = total + fall_time - rise_time
      let edge_time = fall_time
    else
      let total = -1e3
    end
    let k = k + 1
  end
  if total gt 0
    if index eq 0
      let duty_pct = 100*total/(4*period)
      print duty_pct
    else
      let duty_nominal_pct = 100*total/(4*period)
      print duty_nominal_pct
    end
  else
    echo "duty of $line not measured: the output does not pulse"
  end
  let index = index + 1
end

* DELAYS
* The first output edge of each line pairs with the first input edge and
* gives a coarse delay. Each steady-state input edge then pairs with the
* first output edge after its coarse delay less half a period. The delays
* are kept in the order code 127 rise, code 127 fall, code 0 rise, code 0 fall.
let delays = vector(4)
let index = 0
let missing = 0
let missing_zero = 0
foreach line nom zero
  foreach sense rise fall
    meas tran first_in when v(clk_$line)=$&half $sense=1
    meas tran first_out when v(out_$line)=$&half $sense=1
    let coarse = first_out - first_in
    let total = 0
    let k = 0
    while k lt 4
      let from = start + k*period
      meas tran in_time when v(clk_$line)=$&half $sense=1 td=$&from
      let from = in_time + coarse - period/2
      let out_time = -1
      meas tran out_time when v(out_$line)=$&half $sense=1 td=$&from
      if out_time gt 0
        let total = total + out_time - in_time
      else
        echo "no output edge of $line after $&in_time"
        let missing = missing + 1
        if index ge 2
          let missing_zero = missing_zero + 1
        end
      end
      let k = k + 1
    end
    let delays[index] = total/4
    let index = index + 1
  end
end
* A line that drops pulses pairs its edges wrongly, so its delays are not used.
let missing_zero = missing_zero + abs(lost_pulses_zero)
let missing = missing + abs(lost_pulses_nominal) + abs(lost_pulses_zero)
if missing_zero eq 0
  let d0_over_t = (delays[2] + delays[3])/(2*period)
  print d0_over_t
else
  echo "D0 not measured: the code-0 line misses output edges"
end
if missing eq 0
  let fs_rise_ns = (delays[0] - delays[2])*1e9
  let fs_fall_ns = (delays[1] - delays[3])*1e9
  let fs_split_pct = 200*abs(fs_rise_ns - fs_fall_ns)/(fs_rise_ns + fs_fall_ns)
  print fs_rise_ns fs_fall_ns fs_split_pct
else
  echo "full scale not measured: $&missing output edges missing"
end

* STARVED NODE RAMP AT CODE 127
* A node that never reaches a mark fails its measure and keeps the value set
* before it, so every mark starts at -1 and is checked.
let ramp = 0
let unsettled = 0
foreach node xnom.n8 xnom.n9
  let low_time = -1
  let high_time = -1
  meas tran low_time when v($node)=$&low_mark rise=1 td=$&start
  if low_time gt 0
    meas tran high_time when v($node)=$&high_mark rise=1 td=$&low_time
  end
  if high_time gt 0
    if high_time - low_time gt ramp
      let ramp = high_time - low_time
    end
  else
    let unsettled = unsettled + 1
  end
  let low_time = -1
  let high_time = -1
  meas tran high_time when v($node)=$&high_mark fall=1 td=$&start
  if high_time gt 0
    meas tran low_time when v($node)=$&low_mark fall=1 td=$&high_time
  end
  if low_time gt 0
    if low_time - high_time gt ramp
      let ramp = low_time - high_time
    end
  else
    let unsettled = unsettled + 1
  end
end
if unsettled gt 0
  echo "ramp not measured: a starved node at code 127 never reaches 10% or 90% of the supply"
else
  if ramp lt period/2
    let ramp_ns = ramp*1e9
    print ramp_ns
  else
    echo "ramp not measured: a starved node at code 127 does not settle within half a period"
  end
end

* POWER OF THE CODE-127 LINE
meas tran supply_current avg i(vnom) from=$&start to=$&stop
let line_power_mw = -supply_current*v(hi)[0]*1e3
print line_power_mw
.endc
.end
