mootrim one-stage DC transfer

* SUPPLIES AND INPUT
* The input ramps over 400 ns, slow enough to read as a DC transfer. A plain
* DC sweep stalls in gmin stepping on the floating bottom plates of off units.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vin in 0 pwl(0 0 10n 0 410n {vdd})

* LINES
* The first cell's output is observed, and its supply current is the only
* one that changes with the input. A second line sits at the top DAC current.
.param inom = 73u
ibias ibias 0 {inom}
xbias ibias 0 pg ng vddb 0 mootrim_bias
xline in out 0 0 0 0 0 0 0 0 0 pg ng vdd vddb 0 mootrim_line
itop ibias_top 0 {1.4*inom}
vtop vdd_top 0 {vdd}
xbias_top ibias_top 0 pg_top ng_top vddb 0 mootrim_bias
xtop 0 out_top 0 0 0 0 0 0 0 0 0 pg_top ng_top vdd_top vddb 0 mootrim_line

.control
set num_threads=1
op
let vdsat_p_mv = 1000*abs(@m.xtop.xc1.xps.msky130_fd_pr__pfet_01v8[vdsat])
let vdsat_n_mv = 1000*abs(@m.xtop.xc0.xns.msky130_fd_pr__nfet_01v8[vdsat])
print vdsat_p_mv vdsat_n_mv
let supply_v = v(vdd)
let half_v = v(vdd)/2
let high_v = 0.9*v(vdd)
let low_v = 0.1*v(vdd)
set supply = $&supply_v
set half = $&half_v
set high = $&high_v
set low = $&low_v
tran 0.2n 410n 0 0.5n
let node = v(xline.n1)
let gain = -deriv(node)*400e-9/$supply
let current = -i(vdd)
meas tran trip_v find v(in) when node=$half
meas tran gain_peak max gain from=12n to=408n
meas tran in_at_90 find v(in) when node=$high
meas tran in_at_10 find v(in) when node=$low
let window_mv = 1000*(in_at_10 - in_at_90)
meas tran i_trip find current when node=$half
meas tran i_rail find current at=5n
let i_trip_ua = 1e6*(i_trip - i_rail)
print trip_v gain_peak window_mv i_trip_ua
.endc
.end
