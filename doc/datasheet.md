# mootrim datasheet

mootrim delays one lane clock by a 7-bit skew code in steps of one 128th of
the clock's own period. Three identical current-starved delay lines share one
design: the main line takes the skew code, and two replicas, launched one
period apart, hold 128 units and none, and share one bias. A StrongARM
arbiter compares their arrivals every eight periods, and the calibration
logic sets a 6-bit current DAC and a 4-bit sub-step below it so that 128
units equal one period. Full scale (code 127 minus code 0) is then 127/128 of
the period. The main line has its own bias block, which low-passes its DAC
current once the loop dithers.

Every figure below names its source: *schematic* (transistors with estimated
wire loads), *model* or *extracted*. No block is drawn yet, so there are no
extracted figures, and the real-number model is not built yet.

## Pins

| pin | direction | function |
|---|---|---|
| `clk_in` | input | lane clock, 500 MHz (fast range) or 250 MHz (slow range), from a 50 ohm source |
| `out` | output | delayed clock, into a `sky130_fd_sc_hd` buffer input |
| `code0` to `code6` | input | skew code, static or changed between edges |
| `range` | input | 0 for the fast range, 1 for the slow range; changed only with `rst_n` low |
| `rst_n` | input | active-low reset; the lock starts over at its release |
| `iref` | input | 20 uA reference current into the pin |
| `cal_clk`, `late` | output | measurement clock and arbiter decision, to the calibration logic |
| `dac0` to `dac5` | input | 6-bit DAC code from the calibration logic |
| `fine0` to `fine3` | input | sub-step count, 1/8 of a DAC step each |
| `locked` | input | the search has ended |
| `track` | input | engages the main line's bias filter |
| `vdd_line`, `vdd_rep`, `vdd_bias`, `vdd` | supply | main line, replicas, DAC and line biases, everything else; 1.62 to 1.98 V, joined on chip |
| `vss` | ground | |

Reset must be held for 2 us after the supplies are up. The DAC reference
charges about 20 pF of mirror gates from `iref` and needs about 1 us.

## Calibration logic

| state | action at each `cal_clk` rising edge |
|---|---|
| after reset | `dac` = 32, `fine` = 0, `locked` = 0, `track` = 0 |
| first edge | the decision is discarded |
| next six edges | one step of the successive approximation, from bit 5 to bit 0, with `fine` at 0; the last step sets `fine` to 4 |
| next edge | `locked` rises, and tracking starts |
| tracking | `fine` counts up on `late` and down otherwise, from 0 to 15; after eight agreeing decisions with `fine` at its end, `dac` moves one code and `fine` jumps from 15 to 7 or from 0 to 8 |
| first reversal | `track` rises and stays high until reset |

`late` = 1 means that 128 units took longer than one period, so the current
must rise. A move leaves `8 dac + fine` unchanged, so the DAC current is
continuous and the loop dithers on `fine0` wherever the balance lies. The
first `cal_clk` comes on the seventh clock edge after reset release, so the
last search step lands near cycle 55 and `locked` near cycle 63.

The DAC gives I = I_nom (0.6 + 0.8 (dac + fine/8) / 63) on the main output
and twice that on the replica output, with I_nom = 71.6 uA (20 uA into 22
reference units). The DAC steers every unit's current to its output or to a
dump node, so a write settles without a kick on the unit gate line.

## Characteristics

The rows of the specification, with their figures and runs, are in the
results table of the README. The slow range meets its full scale at every
corner: 4.024, 4.029 and 4.018 ns at tt, ss and ff (`whole_slow` in the CI
run of 2026-12-20), with settling shown at tt only (62.4 cycles). Its carry
DNL from clock pin to output is 1.29, 0.78 and 3.18 LSB, and its output edge
27.1, 34.7 and 24.4 ps. In the slow range the loop locks at codes 24, 63 and
9, so ss sits at the top of the DAC there.

## Block figures

The line and bias figures below come from the CI run of `signoff run
signoff/mootrim.toml` on 2026-12-20, and the DAC figures from `signoff sim
signoff/mootrim.toml BENCH --corner CORNER` runs of the same day, schematic,
each corner at its own lock current.

| figure | bench | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 |
|---|---|---|---|---|
| lock current per line | `survey` | 61.3 uA | 96.5 uA | 51.1 uA |
| D0, periods | `line_pulse` | 1.332 | 1.225 | 1.561 |
| starved-node ramp at code 127 | `line_pulse` | 0.671 ns | 0.507 ns | does not settle |
| pulses lost at 0.85 times the lock current | `line_pulse` | 8 | 0 | 8 |
| output duty at 0.85 times | `line_pulse` | no pulse | 50.3% | no pulse |
| rising and falling full scale | `line_pulse` | 1.855 and 1.699 ns | 1.954 and 1.966 ns | not measured |
| main line power, code 127 | `line_pulse` | 3.88 mW | 3.16 mW | 5.13 mW |
| replica bias tau, 16-code step | `bias_filter` | 10.06 ns | 7.26 ns | 11.99 ns |
| replica residual at t8 | `bias_filter` | 3.5 codes | 1.8 codes | 4.5 codes |
| bias power | `bias_filter` | 1.16 mW | 1.58 mW | 1.10 mW |
| main line against replicas | `main_step` | 6.27% short | 3.19% short | not measured |
| DAC DNL and INL, no mismatch | `dac_dnl` | 0.0015 and 0.021 LSB | 0.0018 and 0.027 LSB | 0.0015 and 0.022 LSB |
| sub-step | `dac_dnl` | 0.125 LSB | 0.124 LSB | 0.126 LSB |
| current change of a move | `dac_dnl` | 0.0013 LSB | 0.0061 LSB | 0.0050 LSB |
| worst DAC error 8 ns after a write | `dac_settle` | 0.26 LSB | 0.07 LSB | 0.35 LSB |

The unit switch lags its node by 2.98 ps at ss (`stage_units`, `signoff sim`
on the same unit switch). With 10 mismatch samples `dac_dnl` gave a DAC DNL
of 0.06 to 0.36 LSB on the 3-bit sub-step build (`--samples 10`, 6 samples
at ff); it was not rerun with the 4-bit sub-step.

## Bias current survey

`benches/survey.py` finds, for each case, the DAC current per line at which
the replica pair's 128 units equal 2 ns, simulates that current, and fails
when full scale misses by more than 0.3%. From the `survey` run of
2026-12-20:

| case | current | D0 at that current | lock code | margin |
|---|---|---|---|---|
| tt, 27 C, 1.80 V | 61.3 uA | 1.325 T | 20.1 | 20.1 |
| ss, -40 C, 1.62 V | 96.5 uA | 1.215 T | 59.0 | 4.0 |
| ff, 105 C, 1.98 V | 51.1 uA | 1.571 T | 8.9 | 8.9 |
| ff devices, MIM high, 105 C, 1.98 V | 88.2 uA | 1.064 T | 49.8 | 13.2 |
| ss devices, MIM low, -40 C, 1.62 V | 44.0 uA | 1.733 T | 1.1 | 1.1 |

The spread of 2.19 over all five cases uses the DAC's whole span of 2.33,
so I_nom is only a quarter of a percent from the edge of its window.

## Known limitations

These are open and are listed in `signoff/pending` where a row depends on
them.

- The fast range does not work at tt and ff. At code 127 each starved node
  carries the next cell's switching devices and the off units' residual,
  and at 500 MHz the high pulse shrinks from cell to cell until it is lost
  (`line_pulse`). The switching devices cannot shrink, because at ss they
  set the lock current. A restoring buffer after each node, eight cells of
  16 positions and small low-threshold starving devices were tried and
  each broke D0 or the ss lock (see the design failures).
- The replica bias settles with tau 7 to 12 ns against 1.5 ns, so the
  search decides on a stale bias and ends a few codes low. The starving
  gates on the two gate lines set it.
- In the slow range at ss the loop ends at code 63 with the replicas' long
  minus short at 102.6% of the period (`whole_slow`), so the lock there
  needs more than the DAC's top. Full scale still came out at 4.029 ns.
- At ff in the slow range the main line's code-127 delay moved by 7.1%
  between its first window and the end of the run, after `track` rose at
  cycle 134. The filter's hand-over is the suspect and has not been shown by
  a run yet.
- An off unit's bottom plate floats, so the delay after a skew-code change
  depends on the code's history for a while.
- The jitter estimate from `.noise` is 7.6 ps at tt (line 3.2 ps, bias
  6.9 ps, from 1 to 250 MHz) with 4.7 ps of wander below 1 MHz (`jitter`),
  far above the 0.5 ps stretch figure.
- All 128 codes of `lin` take about 20 CPU minutes a sample, so the
  linearity rows run under `make lin` and not in CI.
