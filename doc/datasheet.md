# mootrim datasheet

mootrim delays one lane clock by a 7-bit skew code in steps of one 128th of
the clock's own period. Three identical current-starved delay lines share one
design: the main line takes the skew code, and two replicas, launched one
period apart, hold 128 units and none. A StrongARM arbiter compares their
arrivals every eight periods, and the calibration logic sets a 6-bit current
DAC so that 128 units equal one period. Full scale (code 127 minus code 0) is
then 127/128 of the period.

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
| `dac0` to `dac5`, `fine`, `locked` | input | from the calibration logic |
| `vdd_line`, `vdd_rep`, `vdd_bias`, `vdd` | supply | main line, replicas, DAC and line biases, everything else; 1.62 to 1.98 V, joined on chip |
| `vss` | ground | |

Reset must be held for 2 us after the supplies are up. The DAC reference
charges about 20 pF of mirror gates from `iref` and needs about 1 us.

## Calibration logic

| state | action at each `cal_clk` rising edge |
|---|---|
| after reset | `dac` = 32, `fine` = 0, `locked` = 0 |
| first edge | the decision is discarded |
| next six edges | one step of the successive approximation, from bit 5 to bit 0 |
| next edge | `locked` rises |
| locked | `fine` = last decision; `dac` moves one code after eight agreeing decisions, saturating at 0 and 63 |

`late` = 1 means that 128 units took longer than one period, so the current
must rise. The first `cal_clk` comes on the seventh clock edge after reset
release, so the last search step lands near cycle 55 and `locked` near
cycle 63.

## Characteristics

From `signoff run signoff/mootrim.toml` on 2026-12-20, schematic. "lost"
means that the main line dropped clock pulses at code 127, so the figure
could not be measured.

| figure | condition | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | source |
|---|---|---|---|---|---|
| full scale | fast range, 127/128 of 2 ns is 1.984 ns | lost | 1.985 ns | lost | schematic |
| full scale | slow range, 127/128 of 4 ns is 3.969 ns | 3.655 ns | 3.949 ns | 3.276 ns | schematic |
| carry DNL, 63 to 64, clock pin to output | fast range | lost | 0.94 LSB | lost | schematic |
| carry DNL, 63 to 64 | slow range | 0.95 LSB | 0.80 LSB | 0.85 LSB | schematic |
| calibration settling from reset | fast range | 182.6 cycles | 182.7 cycles | 62.6 cycles | schematic |
| calibration settling from reset | slow range | 62.4 cycles | 62.5 cycles | 62.4 cycles | schematic |
| lock code, end of run | fast range | 18 | 42 | 16 | schematic |
| lock code | slow range | 23 | 47 | 14 | schematic |
| output edge, 20 to 80% | into `sky130_fd_sc_hd__buf_4` and 10 fF | lost | 34.6 ps | lost | schematic |
| output edge, 20 to 80% | slow range | 27.3 ps | 34.6 ps | 24.4 ps | schematic |
| power, code 127, 500 MHz | main line, replicas, bias, rest | lost | 3.55, 0.71, 1.35, 0.43 mW (6.04 mW) | lost | schematic |
| random jitter at code 127 | estimate from `.noise` | 3.70 to 5.52 ps over the corners, highest at ff | | | schematic |

The run reports the jitter stretch row as a range only. Earlier `signoff sim`
runs of the same bench split it into a line part of 2.1 to 3.1 ps and a bias
part of 3.4 to 5.3 ps.

## Bias current survey

The DAC gives I(code) = I_nom (0.6 + 0.8 code / 63) on each of its three
outputs, built from one 2 by 4 um unit device. I_nom was chosen from a survey
of one line at a fixed bias (`benches/survey.py`), which finds the current at
which 128 units equal 2 ns in each case. All five cases lock inside the DAC.

| case | current needed | D0 at that current | lock code |
|---|---|---|---|
| tt, 27 C, 1.80 V | 109.8 uA | 2.91 ns | 24.3 |
| ss, -40 C, 1.62 V | 156.4 uA | 2.42 ns | 56.9 |
| ff, 105 C, 1.98 V | 91.9 uA | 4.15 ns | 11.9 |
| ff devices, MIM high, 105 C, 1.98 V | 154.6 uA | 2.51 ns | 52.2 |
| ss devices, MIM low, -40 C, 1.62 V | 82.0 uA | 3.54 ns | 7.3 |

I_nom is 121 uA at tt (20 uA into 13 reference units, 47 units of floor and
63 units of code). The figures are from the same run. The whole circuit locks
lower than the survey predicts (23 against 24.3 at tt and 47 against 56.9 at
ss in the slow range), because the survey drives one line alone with an ideal
current and a sharp edge.

## Known limitations

These are open in the first build and are listed in `signoff/pending` where a
row of the specification depends on them.

- The replica bias settles with a time constant of 4 to 9 ns (`bias_filter`,
  track low), against the 1.5 ns that lets a DAC write settle before the next
  launch four periods later. `dac_step` reads a residual of 1.8 to 3.2 codes
  at the first launch after a write, so early search decisions can be wrong
  and tracking then walks the rest of the way at one code per 64 periods.
- An off unit's bottom plate floats. Its level, and so its residual
  capacitance, depends on the node's state when the unit was switched off,
  and it settles over many periods. The delay after a skew-code change
  therefore depends on the code's history for a while, which shows as DNL at
  codes that switch many units off (the 63 to 64 carry most of all). A
  keeper of about 200 kOhm to mid-rail on each off group was tried and
  removed, because it loaded each off group by about 4 ps and made the step
  depend on how many groups were off.
- The code-0 delay D0 is 1.4 periods at tt and 2.1 at ff, against the plan's
  1.1, because both starving devices fight while a slow input crosses the
  middle. It stays inside the 2.5-period budget for `late` to settle before
  `cal_clk`.
- The `fine` current rises with a time constant of 20 to 39 ns but falls
  with about 7 to 9 ns, and its fall couples a kick of up to 1 LSB onto the
  DAC outputs for a few ns (`fine_ramp`).
- The jitter estimate from `.noise` is 4 to 6 ps, far above the 0.5 ps
  stretch figure. Most of it is bias noise integrated from 10 kHz.
- All 128 codes of `lin` take about 20 CPU minutes a sample, so the
  linearity rows run under `make lin` and not in CI.
