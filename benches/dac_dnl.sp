mootrim DAC transfer over all codes

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 20u

* CODE PINS
* The code is set by alter between operating points, one per code.
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 0
vd5 d5_source 0 0
vfine fine_source 0 0
rd0 d0_source dac0 1k
rd1 d1_source dac1 1k
rd2 d2_source dac2 1k
rd3 d3_source dac3 1k
rd4 d4_source dac4 1k
rd5 d5_source dac5 1k
rfine fine_source fine 1k

* LOADS
* Each output sinks from a copy of the line's bias diode, the only DC path
* at the line's ibias pin, through an ammeter.
vmain load_main imain 0
vlong load_long ilong 0
vshort load_short ishort 0
xload_main load_main load_main vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode
xload_long load_long load_long vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode
xload_short load_short load_short vdd vdd sky130_fd_pr__pfet_01v8 w=37.5 l=0.3 ad=10.875 as=10.875 pd=75.58 ps=75.58 $ as the line's diode

xdac iref dac0 dac1 dac2 dac3 dac4 dac5 fine imain ilong ishort vdd 0 mootrim_dac

.control
set num_threads=1
op
let supply_value = v(vdd)
set supply = $&supply_value

* Every op opens a new plot, so the results are kept in the const plot.
setplot const
let main = vector(64)
let long = vector(64)
let short = vector(64)

* ALL 64 CODES
let k = 0
while k < 64
  let b = 0
  while b < 6
    let level = (floor(k/2^b) - 2*floor(k/2^(b+1)))*$supply
    set level = $&level
    set b = $&b
    alter vd$b dc = $level
    let b = b + 1
  end
  op
  let main[k] = i(vmain)
  let long[k] = i(vlong)
  let short[k] = i(vshort)
  setplot const
  let k = k + 1
end

* LINEARITY
let lsb = (main[63] - main[0])/63
let lsb_long = (long[63] - long[0])/63
let lsb_short = (short[63] - short[0])/63
let step_main = (main[1,63] - main[0,62])/lsb
let step_long = (long[1,63] - long[0,62])/lsb_long
let step_short = (short[1,63] - short[0,62])/lsb_short
let dnl = vector(3)
let dnl[0] = vecmax(abs(step_main - 1))
let dnl[1] = vecmax(abs(step_long - 1))
let dnl[2] = vecmax(abs(step_short - 1))
let dnl_lsb = vecmax(dnl)
let inl = vector(3)
let inl[0] = vecmax(abs((main - main[0])/lsb - vector(64)))
let inl[1] = vecmax(abs((long - long[0])/lsb_long - vector(64)))
let inl[2] = vecmax(abs((short - short[0])/lsb_short - vector(64)))
let inl_lsb = vecmax(inl)
let smallest = vector(3)
let smallest[0] = vecmin(step_main)
let smallest[1] = vecmin(step_long)
let smallest[2] = vecmin(step_short)
let min_step_lsb = vecmin(smallest)
let monotonic = min_step_lsb gt 0
let i0_ua = main[0]*1e6
let i63_ua = main[63]*1e6
let inom_ua = (main[63] - main[0])/0.8*1e6
let lsb_ua = lsb*1e6
let spread = vector(2)
let spread[0] = vecmax(abs(long/main - 1))
let spread[1] = vecmax(abs(short/main - 1))
let output_match_pct = 100*vecmax(spread)

* FINE STEP AT CODES 0, 32 AND 63
alter vfine dc = $supply
let fine_main = vector(3)
let fine_long = vector(3)
let fine_short = vector(3)
let codes = vector(3)
let codes[1] = 32
let codes[2] = 63
let j = 0
while j < 3
  let k = codes[j]
  let b = 0
  while b < 6
    let level = (floor(k/2^b) - 2*floor(k/2^(b+1)))*$supply
    set level = $&level
    set b = $&b
    alter vd$b dc = $level
    let b = b + 1
  end
  op
  let fine_main[j] = (i(vmain) - main[k])/lsb
  let fine_long[j] = (i(vlong) - long[k])/lsb
  let fine_short[j] = (i(vshort) - short[k])/lsb
  setplot const
  let j = j + 1
end
let fine_low = vector(3)
let fine_low[0] = vecmin(fine_main)
let fine_low[1] = vecmin(fine_long)
let fine_low[2] = vecmin(fine_short)
let fine_high = vector(3)
let fine_high[0] = vecmax(fine_main)
let fine_high[1] = vecmax(fine_long)
let fine_high[2] = vecmax(fine_short)
let fine_min_lsb = vecmin(fine_low)
let fine_max_lsb = vecmax(fine_high)
print dnl_lsb inl_lsb min_step_lsb monotonic
print i0_ua i63_ua inom_ua lsb_ua output_match_pct
print fine_min_lsb fine_max_lsb
.endc
.end
