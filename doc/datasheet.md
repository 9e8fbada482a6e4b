# mootrim datasheet

mootrim delays one lane clock by a 7-bit skew code in steps of one 128th of
the clock's own period: 15.625 ps in the fast range (500 MHz) and 31.25 ps
in the slow range (250 MHz). Three identical current-starved delay lines
share one design. The main line takes the skew code, and two replicas,
launched one period apart, hold 128 units and none and share one bias. A
StrongARM arbiter compares their arrivals every eight periods, and the
calibration logic sets a 6-bit current DAC and a 4-bit sub-step below it so
that 128 units equal one period, and full scale (code 127 minus code 0)
127/128 of it. In the slow range the loop holds the step at the three
sign-off corners. With fast devices at 105 C and 1.62 V its lock falls below
the DAC's range, and the fast range passes no clock on the drawn line yet.
The main line has its own bias block, which low-passes its DAC current once
the loop dithers.

Every figure below is marked by its source:

- *extracted* figures simulate the drawn line's extraction, with the other
  blocks' schematics and their estimated wire loads. Only the delay line
  is drawn.
- *schematic* figures simulate transistors with estimated wire loads
  throughout.
- *model* figures come from the real-number model of the line, fitted from
  extracted block runs at the same corner.
- *RTL* figures come from the calibration logic alone.

Unless a section says otherwise, figures come from the CI run of commit
fd33015 on 2026-12-21 (`signoff run signoff/mootrim.toml` beside `signoff
run signoff/line.toml` in a fresh clone, both ending SIGNOFF OPEN with every
failing row on the pending list). Every extracted figure that both runs
made is the same in the CI run of commit 2aa9e43 on 2026-12-20, which
still holds the figures of the rows that now run under `make own`. A
schematic figure in brackets comes from the CI run of commit 92b9158,
before the line was drawn, with I_nom at 71.4 uA.

## Pins

| pin | direction | function |
|---|---|---|
| `clk_in` | input | lane clock, 500 MHz (fast range) or 250 MHz (slow range), from a 50 ohm source |
| `out` | output | delayed clock, into a `sky130_fd_sc_hd` buffer input |
| `code0` to `code6` | input | skew code, static or changed between edges |
| `range` | input | 0 for the fast range and 1 for the slow range, changed only while `rst_n` is low |
| `rst_n` | input | active-low reset, after which the lock starts over |
| `iref` | input | 20 uA reference current into the pin |
| `cal_clk`, `late` | output | measurement clock and arbiter decision, to the calibration logic |
| `dac0` to `dac5` | input | 6-bit DAC code from the calibration logic |
| `fine0` to `fine3` | input | sub-step count, 1/8 of a DAC step each |
| `locked` | input | the search has ended |
| `track` | input | engages the main line's bias filter |
| `vdd_line`, `vdd_rep`, `vdd_bias`, `vdd` | supply | main line, replicas, DAC and line biases, and the rest (1.62 to 1.98 V, joined on chip) |
| `vss` | ground | |

The calibration logic `mootrim_cal` (`rtl/mootrim_cal.sv`) drives `dac`,
`fine`, `locked` and `track` from `cal_clk`, `rst_n` and `late`. Reset must
be held for 2 us after the supplies are up, because the DAC reference
charges about 20 pF of mirror gates from `iref` and needs about 1 us.

## Operation

The receiver squares up the clock and feeds the main line and the
sequencer. The sequencer launches the long replica on one edge and the
short replica on the next, and the arbiter decides on the short replica's
edge. `late` = 1 means that 128 units took longer than one period, so the
current must rise. The logic samples `late` on each rising edge of
`cal_clk`, one every eight periods:

| state | action at each `cal_clk` rising edge |
|---|---|
| after reset | `dac` = 32, `fine` = 0, `locked` = 0, `track` = 0 |
| first edge | the decision is discarded |
| next six edges | one step of the successive approximation, from bit 5 to bit 0, with `fine` at 0, and the last step sets `fine` to 4 |
| next edge | `locked` rises, and tracking starts |
| tracking | `fine` counts up on `late` and down otherwise, from 0 to 15, and after eight agreeing decisions with `fine` at its end, `dac` moves one code and `fine` jumps from 15 to 7 or from 0 to 8 |
| first reversal | `track` rises and stays high until reset |

The first decision is discarded because the off units' bottom plates start
at 0 V and load the replicas fully. A move leaves `8 dac + fine` unchanged,
so the DAC current is continuous and the loop dithers on `fine0` wherever
the balance lies. The first `cal_clk` comes on the seventh clock edge after
reset release, so the last search step lands near cycle 55 and `locked`
near cycle 63. `locked` marks the end of the search, not a settled line:
until `track` rises, each DAC write reaches the main line's gate lines
unfiltered, and full scale can still leave its band.

The DAC gives I = I_nom (0.6 + 0.8 (dac + fine/8) / 63) on the main output
and twice that on the replica output. I_nom is 82.66 uA at tt (20 uA into
19 reference units), raised from 71.4 uA because the drawn line needs 8 to
12% more current (`survey`). The DAC steers every unit's current to its
output or to a dump node, so a write settles without a kick on the unit
gate line.

![DAC code from reset release at tt in both ranges](lock_tt.png)

The plot shows the DAC code of `whole` and `whole_slow` at tt on the
extracted line in the CI run of commit 2aa9e43. The dotted line marks
`locked`. In the fast range the search ends at 15 and tracking moves to 14
by cycle 126. In the slow range the search ends at 15.

## Results

The table holds every row of the specification and the project's own
rows at the three corners.
Rows marked *own* are the project's own. Rows marked *make own* now run
under `make own` (`benches/long.toml`) and no longer in CI, because CI
cannot hold them beside the specification's rows on the drawn line. They
keep the figures of the CI run of commit 2aa9e43.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | source | status |
|---|---|---|---|---|---|---|
| full scale, fast (ns) | 1.945 to 2.024 | no clock (1.914) | no clock (1.939) | no clock (no pulses) | extracted | pending |
| settling, fast (cycles) | 80 | not shown (not shown) | not shown (not shown) | not shown (not shown) | extracted | pending |
| output edge 20 to 80% (ps) | 80 | no clock (26.7) | no clock (35.0) | no clock (no pulses) | extracted | pending |
| power at code 127 (mW) | 7, tt only | no clock (6.67) | | | extracted | pending |
| carry DNL, whole circuit (LSB) | 0.8, tt only | no clock (5.20) | | | extracted | pending |
| lock margin (codes) | at least 1 | 14 (17) | 8 (5) | 2 (7) | extracted | met |
| code wander after lock (codes) | 1 | 1 (2) | 1 (1) | 1 (0) | extracted | met |
| full scale, slow (ns) | 3.889 to 4.048 | 3.989 (3.961) | 3.966 (4.028) | 3.928 (4.019) | extracted | met |
| settling, slow (cycles) | 80 | fails | 62.5 (not shown) | fails | extracted | pending |
| DNL, fast, 10 samples (LSB) | 0.8 | 0.95 (0.85) | 0.89 (0.63) | 1.33, tenth sample failed (1.38) | extracted | pending |
| INL, fast (LSB) | 1.5 | 1.51 (1.97) | 0.98 (1.40) | 1.87 (2.18) | extracted | pending |
| DNL of the drawn line alone, 10 samples (LSB, `signoff/line.toml`) | 0.8, tt only | 0.91 | | | extracted | pending |
| full scale through a -40 to 105 C ramp, error (%) | 2.5 | 0.249 | 0.0704 | 0.2644 | model | met |
| model against transistors, full scale (%) | 2 | 0.091 | 0.133 | 0.252 | model and extracted | met |
| full scale through a 1.62 to 1.98 V ramp, error (%, own) | 2.5 | 0.2567 | 0.0834 | 9.6941 | model | missed at ff |
| logic bench, failures | 0 | 0 | | | RTL | met |
| unknown output bits after reset | 0 | 0 | | | RTL | met |
| setup slack, stock flow, slow and fast Liberty, 5% derate (ns) | at least 0, one run | 0.19 | | | RTL, flow | met |
| hold slack, same run (ns) | at least 0, one run | 0.33 | | | RTL, flow | met |
| routing violations, same run | 0, one run | 0 | | | RTL, flow | met |
| jitter at code 127, .noise estimate (ps, stretch) | 0.5 | 8.17 (7.13) | 6.65 (6.00) | 9.78 (8.22) | extracted | printed |
| bias and DAC power (mW, own) | 1.5, tt only | no clock (1.47) | | | extracted | pending |
| replicas' long minus short at the final code (% of T) | printed | 100.2 (101.8) | 99.95 (99.9) | not measured (100.2) | extracted | printed |
| bit weights against spaced codes, 10 samples (LSB, own) | 0.2 | 3.91 (5.64) | 2.53 (4.16) | 4.02, nine samples (5.77) | extracted | pending |
| replica residual at t8 (codes, own) | 0.25 | 7.02 (6.67) | 5.14 (5.78) | 8.85 (12.70) | extracted | pending |
| lost pulses at 0.85 times the lock current (own) | 0 | 8 (8) | 1 (0) | 8 (8) | extracted | pending |
| output duty at 0.85 times the lock current (%, own) | 45 to 55 | no pulse (no pulse) | 15.2 (50.3) | no pulse (no pulse) | extracted | pending |
| D0 (periods, own) | 1.3 | 1.821 (1.332) | 1.662 (1.225) | 2.102 (1.561) | extracted | pending |
| starved-node ramp (ns, own) | 0.6 | no pulse (0.671) | 0.545 (0.507) | no pulse (not settled) | extracted | pending |
| rising against falling full scale (%, own) | 1 | no pulse (8.79) | 3.07 (0.62) | no pulse (not measured) | extracted | pending |
| DAC DNL, 10 samples (LSB, own) | 0.5 | 0.24 | 0.27 | 0.21 | schematic (no line) | met |
| lock at the crossed corners (codes, own, make own) | at least 1 | -4.1 (0.34) | | | extracted | pending |
| replica bias tau (ns, own, make own) | 1.3 | run stopped (10.07) | 7.24 (7.27) | 12.38 (12.00) | extracted | pending |
| main line against replicas (%, own, make own) | 0.3 | time-out (7.02) | time-out (2.52) | time-out (no pulses) | extracted | pending |
| main line against replicas, sigma of 10 samples (%, stretch, make own) | 0.5 | 3.88 (4.28) | 2.88 (2.94) | 4.53 (5.22) | extracted | printed |
| replicas' error from unequal lines, sigma of 10 samples (%, stretch, make own) | 0.5 | 0.60 (0.67) | 0.49 (0.51) | 0.83 (1.00) | extracted | printed |
| arbiter offset, 10 samples (ps, own, make own) | 4 | 4.87 (4.87) | 10.25 (10.25) | 3.74 (3.74) | schematic (no line) | pending |

Rows with mismatch give the worst of 10 seeded samples, or their sigma
where the row says so. The replica tau was judged against 1.5 ns in that CI
run. Its limit is now 1.3 ns, because the logic's clock-to-output takes up
to 2.5 ns of the 8 ns between the DAC write and the next launch. The model
rows run at each corner from the corner's own block runs (see the model
below), and the logic rows once with no transistor corner.

"No clock" means that the main line passed no measurable clock at code
127, so the clock-path figures, the power and the carry DNL have no window
to come from. At tt and ff the extracted main line stops passing pulses
after 203 and 171 ns, and at ss the first pulses after reset are lost, so
the rig's marker never reaches the output (`whole`). The lock margin and
code wander come from the loop, which locks at every corner.

The slow range locks and meets its full scale at every corner on the
extracted line. It settles within 63 cycles at ss and fails at tt and ff
(whole-circuit runs on the extracted line carried on to 680 ns): there the
search ends below the balance, and `track` rises only at the
first reversal, well after cycle 80; until then each DAC write moves the
main line's full scale for a few edges, and the sub-step carry takes it out
of its 2% band. Its carry DNL from clock pin to output
is 1.77, 0.04 and 3.66 LSB at tt, ss and ff, and its output edge 27.3,
35.0 and 24.5 ps. The loop locks at codes 15, 58 and 1, so ff sits one code
from the DAC's bottom in the slow range, and ss, which ended at the DAC's
top on the schematic, now has 5 codes to spare.

The fast range does not work on the drawn line. Each node carries about
24 fF of wiring against the 5 fF estimate, so D0 at the lock current is
1.7 to 2.1 periods, and at 500 MHz and code 127 the high pulse shrinks from
cell to cell until it is lost. The replica bias settles with a tau far
above its budget, so the search decides on a stale bias.

## Block figures

The line and bias figures below come from the CI run of commit 2aa9e43
on the extracted line, each corner at its own lock current, with the
schematic figures of commit 92b9158 in brackets. `bias_filter` has since
left CI for `make own`. The DAC figures do not involve the line and come
from `signoff sim signoff/mootrim.toml BENCH --corner CORNER` runs of
2026-12-20 on the schematic. The hand-over figures are from the schematic
at the old lock currents and were not rerun.

| figure | bench | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|---|
| lock current per line | `survey` | 66.4 uA (61.3) | 108.2 uA (96.5) | 52.8 uA (51.1) |
| D0, periods | `line_pulse` | 1.821 (1.332) | 1.662 (1.225) | 2.102 (1.561) |
| starved-node ramp at code 127 | `line_pulse` | not measured (0.671 ns) | 0.545 ns (0.507) | not measured (does not settle) |
| pulses lost at 0.85 times the lock current | `line_pulse` | 8 (8) | 1 (0) | 8 (8) |
| pulses lost at the lock current | `line_pulse` | 8 | 0 | 8 |
| output duty at 0.85 times | `line_pulse` | no pulse (no pulse) | 15.2% (50.3%) | no pulse (no pulse) |
| rising and falling full scale | `line_pulse` | not measured (1.855 and 1.699 ns) | 1.866 and 1.809 ns (1.954 and 1.966) | not measured |
| replica bias tau, 16-code step | `bias_filter` | run stopped at 100 ns (10.07 ns) | 7.24 ns (7.27) | 12.38 ns (12.00) |
| replica residual at t8, 16-code write | `dac_step` | 7.02 codes (6.67) | 5.14 codes (5.78) | 8.85 codes (12.70) |
| bias power | `bias_filter` | 1.25 mW (1.16) | 1.76 mW (1.58) | 1.14 mW (1.10) |
| main filter tau | `bias_filter` | 1.02 us (1.12) | 0.19 us (0.20) | 0.33 us (0.33) |
| hand-over kick on the main gate line | `handover` | -0.49 mV | -0.56 mV | -0.46 mV |
| main line against replicas | `main_step` | time-out (7.02% short) | time-out (2.52% short) | time-out (no pulses after 315 ns) |
| DAC DNL and INL, no mismatch | `dac_dnl` | 0.0015 and 0.021 LSB | 0.0018 and 0.027 LSB | 0.0015 and 0.022 LSB |
| sub-step | `dac_dnl`, full grid before the split into `dac_steps` | 0.125 LSB | 0.124 LSB | 0.126 LSB |
| current change of a move | `dac_dnl`, full grid before the split into `dac_steps` | 0.0013 LSB | 0.0061 LSB | 0.0050 LSB |
| worst DAC error 8 ns after a write | `dac_settle` | 0.26 LSB | 0.07 LSB | 0.35 LSB |

At tt the first transient of `bias_filter` stopped at 100 ns with
"timestep too small" on the track source, so its tau there is not
measured. The bias power and the main filter's tau at tt come from the
parts of the run before and after that transient. With pulses lost, the
line's power at code 127 is not a working figure and is left out.
`main_step` ran past its 30-minute limit on the extracted line at every
corner and was stopped, so the main line against the replicas has no
extracted figure. It now runs under `make own` with a 120-minute limit.

The unit switch lags its node by 2.98 ps at ss on the schematic
(`stage_units`, `signoff sim`). With 10 mismatch samples at each corner the
DAC's DNL reached 0.24, 0.27 and 0.21 LSB at tt, ss and ff against its
0.5 LSB budget (row `dac_dnl`, CI run of commit 2aa9e43).

## Bias current survey

`benches/survey.py` finds, for each case, the DAC current per line at which
the replica pair's 128 units equal 2 ns, simulates that current, and fails
when full scale misses by more than 0.3%. It now runs under `make own`
and `make sweep`. From the `survey` of the CI run of commit 2aa9e43 on the
extracted line, with the schematic's lock current in brackets:

| case | current | D0 at that current | lock code | margin |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 66.4 uA (61.3) | 1.826 T | 15.8 | 15.8 |
| ss, -40 C, 1.62 V | 108.2 uA (96.5) | 1.653 T | 55.6 | 7.4 |
| ff, 105 C, 1.98 V | 52.8 uA (51.1) | 2.190 T | 2.9 | 2.9 |
| ff devices, MIM high, 105 C, 1.98 V | 90.0 uA (88.2) | 1.488 T | 38.3 | 24.7 |
| ss devices, MIM low, -40 C, 1.62 V | 51.2 uA (44.0) | 2.345 T | 1.3 | 1.3 |
| ff, 105 C, 1.62 V | 45.5 uA (43.3) | 2.262 T | -4.1 | -4.1 |
| ss, -40 C, 1.98 V | 95.5 uA (85.7) | 1.533 T | 43.6 | 19.4 |

The DAC spans 49.8 to 115.9 uA at tt with I_nom at 82.66 uA (19
reference units). The three signed-off corners alone need I_nom between
80.18 uA (4 codes at ss) and about 81.2 uA (4 codes at ff), which no whole
number of reference units gives, so ff keeps 2.9 codes. The crossings
leave no window at all: ff at 1.62 V locks 4.1 codes below the DAC's
bottom, and a DAC span reaching down to about 0.55 I_nom would be needed.

## Linearity

`lin` measures the seven carry transitions (2^j - 1 to 2^j), codes 0 and
127 and eight spaced codes (15, 31 to 127 in steps of 16), rising and
falling, with isolated edges at the DAC code where full scale is nearest
127/128 of the period. DNL is the worst carry step, and INL the worse of
the line built from the bit weights at all 128 codes and the measured codes
themselves, both against an endpoint fit. The weights must predict the
spaced codes within 0.2 LSB. From the nominal runs of the CI run of
commit 2aa9e43 on the extracted line, with the schematic figures of commit
92b9158 in brackets (the seeded figures are in the results above):

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| DNL, worst carry | 0.894 LSB, carry 6 rising (0.764) | 0.863 LSB, carry 5 falling (0.536) | 1.329 LSB, carry 6 falling (1.278) |
| INL | 1.515 LSB (1.973) | 0.981 LSB (1.398) | 1.868 LSB (2.183) |
| code 127 against the bit weights | 3.62 LSB (5.47) | 2.11 LSB (3.88) | 3.89 LSB (5.44) |
| DAC code chosen, full scale there | 15, 1.999 ns (2.012 ns) | 54, 1.988 ns (1.996 ns) | 2, 2.036 ns (2.066 ns) |
| CPU time | 401 s (253 s) | 425 s (272 s) | 402 s (299 s) |

Over the 10 seeds the DNL reached 0.954, 0.888 and 1.332 LSB at tt, ss and
ff. The tenth sample at ff stopped with "timestep too small" at 206 ns, in
the last transient, so the ff figures hold nine samples, and the row fails on
that run as well.

The line alone, fed at the corner's lock current through a bench mirror
(`line_dnl` in `signoff/line.toml`), gave a DNL of 0.82 to 0.91 LSB over
10 seeds at tt in the same CI run, and 0.867 and 1.339 LSB without
mismatch at ss and ff (`signoff sim`, 2026-12-20). Its bench mirror feeds
the gate-line diode at the bias block's nominal gain, and its full scale
came out 4 to 14% above 127/128 of the period, so these figures are taken
at a somewhat lower current than the lock.

At tt on the schematic the 128-code sweep (`lin_sweep` as `make lin` runs
it, `signoff sim` on 2026-12-20, same window rule, no mismatch) gave a DNL
of 0.810 LSB (code 64, rising) and an INL of 1.963 LSB (code 62, falling)
in 1055 CPU s. The carry method on the same run read 0.046 LSB lower in
DNL and 0.011 LSB higher in INL. Within one carry class the sweep's DNL
spread by up to 0.3 LSB (class 4: 0.21 LSB at code 16, 0.51 LSB at 48, 80
and 112), so equal classes do not give equal steps on this line. The sweep
was not rerun on the extracted line.

## Matching

From the CI run of commit 2aa9e43, 10 seeds at each corner, on the extracted
line where the bench includes it, with the schematic figures of commit
92b9158 in brackets (decision times from `signoff sim` runs without
mismatch on the schematic). The arbiter's bench holds no line, and its
figures came out exactly as before. `bias_match` and `arbiter` now run
under `make own`.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| main line against replicas, sigma (`bias_match`) | 3.88% (4.28) | 2.88% (2.94) | 4.53% (5.22) |
| replicas' error from unequal long and short lines, sigma | 0.60% (0.67) | 0.49% (0.51) | 0.83% (1.00) |
| arbiter offset, worst sample (`arbiter`) | 4.87 ps | 10.25 ps | 3.74 ps |
| arbiter decision time, no mismatch | 420 ps | 631 ps | 340 ps |

`bias_match` holds the DAC at the corner's lock code, the main bias with
its filter bypassed, the replica bias and the three lines, launched as the
sequencer does. On the schematic the main line's code-0 delay varied with
sigma 3.5% at tt against 1.8% for the short replica, and its code-0 and
code-127 delays move together, which points at the bias path. With the DAC
replaced by ideal currents the sigma at tt stayed 4.83% (scratch copy of
`bias_match`, 10 seeds), so the DAC is not the cause and the bias blocks
are. Which of their devices dominates has not been run. The smallest is the
NMOS gate line's diode (2.5 by 0.3 um, 1:8 to one starving NMOS). The
launch was left out of the arbiter's offset search, because it made a
sample take 12 minutes. On its own, its spacing error reached 11.2 ps at tt
in 10 samples (`launch`).

## Crossed corners

Each block's short bench ran once at four crossings that the
specification's ranges allow (`make cross`, `benches/cross.toml`, runs of
2026-12-20 on the schematic, before the line was drawn). Each crossing
carried its own lock current per line, from the survey's search on the
schematic: 86.0 uA (ss, -40 C, 1.98 V), 43.5 uA (ff, 105 C, 1.62 V),
87.8 uA (ff devices, MIM high, 105 C, 1.98 V) and 44.0 uA (ss devices,
MIM low, -40 C, 1.62 V). `benches/cross.toml` now holds the extracted
line's lock currents (95.5, 45.5, 90.0 and 51.2 uA), and `make cross` was
not rerun on the extracted line.

| bench | ss, 1.98 V | ff, 1.62 V | ff, MIM high | ss, MIM low |
|---|---|---|---|---|
| `line_pulse`: lost at 0.85 times, D0 | 0, 1.117 T | 8 (6 at 1.0 times), 1.622 T | 0, 1.078 T | 8 (8 at 1.0 times), 1.729 T |
| `bias_filter`: replica tau | 7.50 ns | 13.2 ns | 9.60 ns | 10.1 ns |
| `dac_dnl`: DNL, INL | 0.0015, 0.021 LSB | 0.0015, 0.022 LSB | 0.0015, 0.022 LSB | 0.0018, 0.027 LSB |
| `dac_step`: replica residual | 5.99 codes | 9.97 codes | 9.69 codes | 6.40 codes |
| `rx`: delay, duty error | 160 ps, 0.26% | 173 ps, 0.05% | as ff | as ss |
| `driver`: edge | 23.2 ps | 28.2 ps | as ff | as ss |
| `launch`: spacing error | 0.38 ps | 0.30 ps | as ff | as ss |
| `arbiter`: offset, decision time | 1.46 ps, 376 ps | 1.86 ps, 478 ps | 1.66 ps, 341 ps | 1.86 ps, 634 ps |
| `jitter`: total (line, bias) | 5.82 (0.96, 5.74) ps | 9.09 (1.82, 8.90) ps | 5.26 (1.01, 5.16) ps | 10.3 (1.73, 10.2) ps |

The receiver, driver, launch and arbiter hold no passives, so their MIM
crossings equal the locked ss and ff corners (the receiver and driver were
run and reproduce them exactly). What failed: the line loses pulses at
500 MHz at ff with 1.62 V and at ss with MIM low, where both lock near the
DAC's bottom with D0 of 1.6 to 1.7 periods (the mechanism of the fast-range
failure at tt and ff). The survey's own crossed cases put ff with 1.62 V
0.34 codes above the DAC's bottom (`survey`, row `cross_lock`).

## Jitter

`jitter` is a `.noise` estimate at code 127 and the lock current,
integrated from 1 MHz to 250 MHz, with the wander below 1 MHz printed
apart. A hand estimate of its line part at tt starts from cell 8's
operating point at the crossing of its output (`--schematic` transient): the
starving PMOS carries 314 uA with gm 3.71 mS into 115 fF (ramp 2.74 V/ns),
and the NMOS 409 uA with gm 3.41 mS into 127 fF (3.22 V/ns). With a
channel noise of 4kT gm (gamma = 1, which the kit's PMOS shows, 8.19
against 8.24 pA/sqrt(Hz)) integrated over the ramp to mid-rail, one stage
adds 0.32 ps (PMOS) or 0.22 ps (NMOS), and the 16 stages 1.09 ps. The
bench printed 1.32 ps on the schematic, within 20%. Most of the difference
is the NMOS flicker noise, still 13.8 pA/sqrt(Hz) at 100 MHz. The hand
check was not repeated on the extracted line, where the bench prints a
line part of 1.39, 1.00 and 1.68 ps and a total of 8.17, 6.65 and 9.78 ps
at tt, ss and ff (CI run of commit 2aa9e43).

## Real-number model

`rtl/mootrim_line_model.sv` models one line and its DAC-fed bias in
SystemVerilog reals, with the ports of the line (`code`, `extra`,
`range_slow`), the DAC code and sub-step, the temperature and the supply,
and one output, the delay in ns. Its parameters are generated by
`benches/model.py` at each corner. `rtl/mootrim_line_model_tt.svh` holds
the tt fit, which is the default.

The model's equations are these:

- The DAC current is a zero-code current plus a fitted weight for each of
  the six code bits and the four sub-step bits. It is scaled by a
  quadratic in the temperature's offset from the corner and another in the
  supply's offset.
- The delay is the code-0 delay plus the delay of 128 units times the share
  of 128 units that the code switches in.
- The code-0 delay and the delay of 128 units each follow a power law in
  the bias current. The amplitude and the exponent of each are quadratic in
  the temperature's and the supply's offsets.
- The share of a code is the sum of its bit weights and the extra unit's
  weight, plus a bow term u (128 - u) / 128 that carries what the bit
  weights cannot, u being the number of units. The slow range multiplies
  the share by a fitted gain, near 2.

The fit (`mootrim/model.py`) takes these simulations, all made by the
bench at the corner on the extracted line:

| simulation | points |
|---|---|
| DAC, DC | all 64 codes and all 16 sub-steps at the corner, codes 0 to 63 in steps of 9 at the other two temperatures and the other two supplies |
| line at the lock current | codes 0, 1, 3, 7, 15, 31, 63, 127 and 127 with the extra unit, then 119 and 97, then 127 with the extra unit in the slow range |
| line at 0.8 times the lock current | codes 0 and 127 with the extra unit |
| line at the two other temperatures of -40, 27 and 105 C, and at the two other supplies of 1.62, 1.80 and 1.98 V | codes 0 and 127 with the extra unit at 0.8 and 1.25 times the lock current |

Each line run feeds the line from a bench current through a real mirror
and the bias block, and takes the delay of each code as the mean of its
last rising and falling edge. The edges are isolated, each
leaving the line before the next one enters, so the model carries neither
the pulse loss of a continuous 500 MHz clock nor its activity error.

To check the fit, the bench finds the DAC code and sub-step at which the
model's replica pair balances, simulates the DAC there, and simulates the
line at that current. The model's full scale is then compared with the
line's. The model and the logic (`rtl/mootrim_cal.sv`) are built in
Verilator, with the replica pair as two model instances and an arbiter in
the testbench that decides `late` when the long line's delay exceeds one
period plus the short line's. After 400 decisions of lock, the bench
holds the corner for 8192 decisions, then runs -40 to 105 C and
back, and 1.62 to 1.98 V and back, each over 65536 decisions one way
(1.05 ms at 500 MHz, 138 C/ms and 0.34 V/ms). The main line follows the
filtered DAC current once `track` is high, with the 200 ns tau that
`bias_filter` measured at ss, the shortest of the three corners. The
figures below come from the `model` bench in the CI run of commit fd33015,
whose figures equal those of the `signoff sim` runs made before it.

| figure | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|
| lock level of the model, DAC code and sub-step | 14 and 3 | 52 and 13 | 2 and 2 |
| DAC current there (uA) | 64.90 | 106.07 | 52.18 |
| full scale, line and model (ns) | 1.9901 and 1.9883 | 1.9822 and 1.9848 | 1.9909 and 1.9859 |
| model against the line, `agree_pct` (%) | 0.091 | 0.133 | 0.252 |
| worst fit residual over the fitted points (%) | 0.002 | 0.010 | 0.008 |
| full-scale error through the temperature ramp, `ramp_err_pct` (%) | 0.249 | 0.0704 | 0.2644 |
| full-scale error through the supply ramp (%) | 0.2567 | 0.0834 | 9.6941 |
| output phase at code 64, held at the corner, peak to peak (LSB) | 0.017 | 0.0067 | 0.032 |
| output phase at code 64 through the temperature ramp, peak to peak (LSB) | 18.96 | 15.13 | 24.94 |
| code 64 minus code 0 through the temperature ramp, peak to peak (LSB) | 0.113 | 0.052 | 0.179 |
| CPU time of the bench (s) | 282 | 289 | 311 |

The supply ramp fails at ff. At 105 C and 1.62 V the lock falls below DAC
code 0, as in the crossed corners above, so the code sits at 0 for 92% of
the ramp's decisions and full scale misses by up to 9.7%. The phase at a fixed code wanders
by 15 to 25 LSB over the temperature ramp, and all but 0.05 to 0.18 LSB of
that is the drift of the code-0 delay, which the loop does not hold. Held
at the corner, the dither of the sub-step moves the phase by less than
0.04 LSB.

![Model delay, DNL and INL against code at tt](model_codes_tt.png)

The model's delay at every code at the lock current at tt, with its DNL
and INL against an endpoint fit, from `model_codes.csv` of the model run at
tt (`signoff sim`, 2026-12-21). The worst DNL is -0.95 LSB at code 32 and
the worst INL -1.47 LSB at code 51. These follow from the fitted bit
weights and bow, and `lin` on transistors remains the linearity figure.

![Model full scale and output phase through the temperature ramp at tt](model_ramp_tt.png)

The full-scale error and the output phase at code 64 through the
temperature ramp at tt, from `model_ramp_temp.csv` of the same run, which
holds every 256th decision. The error stays between 0.08 and 0.25%. The
phase follows the temperature, while code 64 minus code 0 stays flat.

## Calibration logic checks

The `rtl` bench runs two testbenches in Icarus. `tests/rtl/tb_model_cal.sv`
closes the loop around `mootrim_cal` with two line models as the replica
pair and an arbiter in the testbench, and compares every decision with a
reference model of the logic. Its cases cover the nominal lock and the
plant's corners, the search from both ends of the DAC, the discarded first
decision, tracking up and down through the carries of the sub-step, runs
of agreeing decisions of every length, temperature ramps, saturation at
codes 0 and 63, reset in lock, and a range change under reset.
`tests/rtl/tb_cal_reset.sv` counts the logic's output bits that are
unknown after reset.

| figure | result |
|---|---|
| checks in the loop bench | 208 |
| failures | 0 |
| unknown output bits after reset | 0 |
| failures with the planted fault `cal_move_after_seven` | 6 |

The planted fault moves a code after seven agreeing decisions instead of
eight, and the short-step, temperature-ramp and saturation cases report
it (two failures each).

## Stock flow

The calibration logic goes through the PDK's stock OpenROAD flow on
sky130hd (`flow`, settings in `flow/`), timed at the ss_n40C_1v60 and
ff_100C_1v95 Liberty corners with a 5% derate. `cal_clk` runs at 16 ns.
`late` arrives 15 ns after the previous edge at the latest (t1 plus 2.5
periods of D0 and arbiter), so the logic forms both next states from its
registers and `late` only selects between them through inverting muxes.
The outputs get 2.5 ns from the clock edge, so that the replica bias has
5.5 ns to settle before t8 (row `replica_tau`, 1.3 ns).

| figure | CI run of commit fd33015 |
|---|---|
| worst setup slack (ns) | 0.19 (slow corner, `dac[5]` output) |
| worst hold slack (ns) | 0.33 (fast corner) |
| routing violations | 0 |
| run time | about 4.5 min, two threads |

## Layout of the line

The delay line is drawn by `layout/mootrim_line.tcl`, which `make layout`
runs in Magic with the kit's rc file. The script places the kit's generated
devices and draws every wire itself as straight metal. The line is 373.4 by
36.0 um (13,453 um², `mootrim_line.area_um2` of `signoff run
signoff/line.toml`).

![Top view of mootrim_line](line_layout.png)

The picture is drawn by `layout/plot.py` with KLayout's Python module from
the GDS of `make layout`, which also writes it.

The 16 cells stand side by side at a 20.4 um pitch, with the range gates on
the left and the output buffer on the right. Each cell holds, from the
bottom up, the 16 bit lines on metal1, its 4 by 4 array of MIM units with
each unit's switch beside it, the metal4 bar of its node, the NMOS row, the
ng and pg lines, and the PMOS in an n-well. The starving PMOS is 20
fingers of 7.5 um and each unit switch two fingers. Every cell has the same
unit map, in which the bit-6 and bit-5 groups of unit A and of unit B are
each centred on the array, and bit 4 and the low bit take point-symmetric
pairs of A and B:

| row | column 0 | column 1 | column 2 | column 3 |
|---|---|---|---|---|
| 3 | 4A | low A | 6B | 6A |
| 2 | 5A | 5B | 6A | 6B |
| 1 | 6B | 6A | 5B | 5A |
| 0 | 6A | 6B | low B | 4B |

`signoff run signoff/line.toml` finds no error in the kit's KLayout deck or
in Magic's full rules (antenna and density rules are not run), and Magic's
extraction matches the schematic in netgen (628 devices, 16 ports). The
extraction holds capacitance only, 3.16 pF of wiring in all. Each cell node
carries about 24 fF, of which 12 fF couples to its own cell's bottom plates
(about 8 fF from the kit's MIM cell itself), and each bottom plate about
3 fF. The pg line carries 213 fF, ng 83 fF and the gated bit lines 90 to
251 fF. The schematic had 5 fF on a node.

Every bench that includes the line simulates this extraction, with each
transistor's fingers merged into copies (`make extracted`,
`layout/merge_fingers.py`), which runs 2.5 times faster than the fingers
and gave the same D0 within 0.5% (`line_pulse` at tt). The extracted line
is slower than its schematic. At 61.3 uA and tt its D0 is 1.92 periods
against 1.24, and its full scale 7.6% longer (`line_pulse` and `line_dnl`
through `signoff sim`, with and without `--schematic`, 2026-12-20). Three
quarters of that is wiring: with every wiring capacitor removed the
extraction gave 1.40 periods. The lock currents rose accordingly, so I_nom
was raised to 82.7 uA.

`stage_dc` and `stage_units` read device operating points by their
schematic names and still run on the schematic (`make blocks`), so the unit
switch's lag with the extracted bottom plates, about 3 fF more on each, was
not measured. On the schematic it is 2.98 ps at ss against 3 ps.

## Known limitations

These are open and are listed in `signoff/pending` where a row depends on
them.

- The fast range does not work. On the extracted line the main line stops
  passing pulses at code 127 after 203 ns at tt and 171 ns at ff, and at ss
  the first pulses after reset are lost, so no clock-path figure, power or
  whole-circuit DNL is measured (`whole`). At code 127 each starved node
  carries the next cell's switching devices, the off units' residual and
  about 24 fF of wiring, and at 500 MHz the high pulse shrinks from cell to
  cell until it is lost (`line_pulse`). On the schematic the switching
  devices could not shrink, because at ss they set the lock current, and a
  restoring buffer after each node, eight cells of 16 positions and small
  low-threshold starving devices each broke D0 or the ss lock (see the
  design failures).
- The drawn line is slower than its schematic (see the layout above), so
  the lock currents rose by 8 to 12% and I_nom by 16%.
- The replica bias settles with tau 7 to 12 ns against 1.3 ns, so the
  search decides on a stale bias and can end a code or two off. The
  starving gates on the two gate lines set it.
- In the slow range at ff the loop locks one code above the DAC's bottom
  (`whole_slow`).
- The units of the line do not add. Code 127 is 2.1 to 3.9 LSB longer
  than the sum of the seven bit weights on the extracted line, so the INL
  is 1.51 LSB at tt and 1.87 LSB at ff, and the DNL of the top carry
  1.33 LSB at ff (`lin`).
- The main line's bias path differs from the replicas' by 2.9 to 4.5%
  sigma in full scale over 10 mismatch samples on the extracted line
  (`bias_match`), far from the 0.5% that a trim beyond the specification is
  planned to reach.
- The arbiter's offset reaches 10.25 ps at ss and 4.87 ps at tt in the
  worst of 10 samples, and the launch alone 11.2 ps at tt (`arbiter`,
  `launch`).
- At ff with 1.62 V the extracted line needs a current 4.1 codes below
  the DAC's bottom (`survey`), and the model's supply ramp at ff fails for
  the same reason (9.69% against 2.5%). On the schematic, at that corner
  and at ss with 1.62 V and MIM low, the line lost pulses at 500 MHz
  (crossed corners above).
- The model is fitted from isolated edges, so it carries neither the pulse
  loss of the main line at 500 MHz nor the error of a continuous clock
  against one launch in eight, and its main line has the replicas' bias
  with no mismatch. Its ramps therefore show the loop's tracking, not the
  main line's full scale on transistors.
- The phase at a fixed code moves by 15 to 25 LSB over the model's
  temperature ramp, against 0.25 LSB in the design review's case of a
  dithering code. Only 0.05 to 0.18 LSB of it is the code's own part, and
  the rest is the code-0 delay's drift, which the loop does not hold.
- The survey, `main_step`, `bias_match`, `bias_filter` and `arbiter` run
  only under `make own`, so CI no longer checks the crossed-corner lock,
  the main line against the replicas, the bias-path mismatch, the replica
  tau or the arbiter offset. Their figures are from the CI run of commit
  2aa9e43.
- Two runs on the extracted line stopped with "timestep too small" at a
  source edge (`bias_filter` at tt, the tenth `lin` sample at ff).
- An off unit's bottom plate floats, so the delay after a skew-code change
  depends on the code's history for a while.
- The jitter estimate from `.noise` is 8.2 ps at tt on the extracted line
  (line 1.4 ps, bias 8.0 ps, from 1 to 250 MHz) with 5.4 ps of wander below
  1 MHz (`jitter`), far above the 0.5 ps stretch figure. The bias part
  dominates.
- The DAC's unit groups are written with `m`, and copies made with `m`
  share one mismatch draw, so a group mismatches as one unit does. Its
  mismatch figures are pessimistic by up to the root of the group size.

## Plots

Every plot but the layout's is drawn by `doc/plots.py`, which names its
input tables on its command line and fails on a missing or garbled one:

```
python3 doc/plots.py --whole RUN/whole/tt_27C_1v80/whole.dat \
    --whole-slow RUN/whole_slow/tt_27C_1v80/whole_slow.dat --vdd 1.8 \
    --model-codes RUN/model/tt_27C_1v80/model_codes.csv \
    --model-ramp RUN/model/tt_27C_1v80/model_ramp_temp.csv --corner tt_27C_1v80
```

RUN is the `spec` folder of a `signoff run` or `signoff sim`.

| plot | source | tables |
|---|---|---|
| `lock_tt.png` | extracted | `whole.dat` and `whole_slow.dat` of the CI run of commit 2aa9e43 |
| `model_codes_tt.png` | model | `model_codes.csv` of `signoff sim signoff/mootrim.toml model --corner tt_27C_1v80`, 2026-12-21 |
| `model_ramp_tt.png` | model | `model_ramp_temp.csv` of the same run |
| `line_layout.png` | layout | the GDS of `make layout`, drawn by `layout/plot.py` |

The model bench also writes `model_ramp_vdd.csv`, the same trace for the
supply ramp.
