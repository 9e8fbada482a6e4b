mootrim random jitter estimate at code 127

* Lock current of the DAC at each corner, from the survey
.param ilock = {vdd < 1.7 ? 108.2u : vdd > 1.9 ? 52.8u : 66.4u}

* SUPPLIES AND INPUT
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vhi hi 0 {vdd}
vtrack track_source 0 {vdd}
rtrack track_source track 1k
vin in_source 0 pulse(0 {vdd} 0.2n 50p 50p 3n 6n)
rin in_source in 50

* MAIN LINE AT CODE 127 WITH ITS FILTERED BIAS
ibias ibias 0 dc {ilock} ac 1
xbias ibias track pg ng vddb 0 mootrim_bias
xline in out hi hi hi hi hi hi hi 0 0 pg ng vdd vddb 0 mootrim_line
cout out 0 10f

* PROBE COPIES OF THE STARVING DEVICES
* Their drains are held at mid-rail, where a starved edge crosses, and the
* current through each holding source is the device noise.
* Each probe gate sees its gate line through a low-pass near 0.2 mHz. The
* gate-line noise is common to all cells and is counted in the bias part, and
* on the bare gate line it made up 80% of the probes' noise power at 100 MHz.
rfilter_p pg gate_p 1g
cfilter_p gate_p vdd 1u
rfilter_n ng gate_n 1g
cfilter_n gate_n 0 1u
xprobe_p probe_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.3 ad=43.5 as=43.5 pd=300.58 ps=300.58
xprobe_n probe_n gate_n 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.3 ad=5.8 as=5.8 pd=40.58 ps=40.58
vprobe_p probe_p 0 {vdd/2}
vprobe_n probe_n 0 {vdd/2}
hnoise_p noise_p 0 vprobe_p 1
hnoise_n noise_n 0 vprobe_n 1

.control
set num_threads=1
* KLU gives wrong .noise results, so the sparse solver is used throughout.
option sparse

* LINE DELAY AT CODE 127
op
let half_v = v(vdd)/2
set half = $&half_v
let current_p = abs(i(vprobe_p))
let current_n = abs(i(vprobe_n))
let gm_over_id_p = @m.xprobe_p.msky130_fd_pr__pfet_01v8[gm]/current_p
let gm_over_id_n = @m.xprobe_n.msky130_fd_pr__nfet_01v8[gm]/current_n
set current_p = $&current_p
set current_n = $&current_n
set gm_over_id_p = $&gm_over_id_p
set gm_over_id_n = $&gm_over_id_n
tran 10p 16n
meas tran line_rise trig v(in) val=$half rise=2 targ v(out) val=$half rise=2
meas tran line_fall trig v(in) val=$half fall=2 targ v(out) val=$half fall=2
let line_delay = (line_rise + line_fall)/2
set line_delay = $&line_delay

* STARVING DEVICE NOISE
* White drain-current density at 100 MHz, integrated over one stage's ramp.
noise v(noise_p) ibias dec 10 10meg 1g 1
noise v(noise_n) ibias dec 10 10meg 1g 1
let density_p = noise1.onoise_spectrum[10]
let density_n = noise3.onoise_spectrum[10]
let ramp = $line_delay/16
let stage_p = density_p^2*ramp/(2*$current_p^2)
let stage_n = density_n^2*ramp/(2*$current_n^2)
let rj_line_ps = 1e12*sqrt(8*stage_p + 8*stage_n)
set rj_line_ps = $&rj_line_ps

* BIAS NOISE
* Gate-line noise scales the whole line delay. Only 1 MHz to 250 MHz counts
* as jitter, because a lane's clock recovery tracks the slower part, which
* is printed apart as wander.
noise v(pg) ibias dec 10 1meg 250meg
noise v(ng) ibias dec 10 1meg 250meg
noise v(pg) ibias dec 10 10k 1meg
noise v(ng) ibias dec 10 10k 1meg
let sigma_pg = noise6.onoise_total
let sigma_ng = noise8.onoise_total
let slow_pg = noise10.onoise_total
let slow_ng = noise12.onoise_total
let rj_bias_ps = 1e12*$line_delay/2*($gm_over_id_p*sigma_pg + $gm_over_id_n*sigma_ng)
let wander_bias_ps = 1e12*$line_delay/2*($gm_over_id_p*slow_pg + $gm_over_id_n*slow_ng)
let rj_line_ps = $rj_line_ps
let rj_ps = sqrt(rj_line_ps^2 + rj_bias_ps^2)
let line_delay_ns = $line_delay*1e9
echo "rj_ps is an estimate from .noise, not from a transient noise run"
print line_delay_ns rj_line_ps rj_bias_ps rj_ps wander_bias_ps
.endc
.end
