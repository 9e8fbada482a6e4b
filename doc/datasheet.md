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

CHARACTERISTICS

## Bias current survey

The DAC gives I(code) = I_nom (0.6 + 0.8 code / 63) on each of its three
outputs, built from one 2 by 4 um unit device. I_nom was chosen from a survey
of one line at a fixed bias (`benches/survey.py`), which finds the current at
which 128 units equal 2 ns in each case. All five cases lock inside the DAC.

SURVEY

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
- The `fine` current rises with a time constant of 76 to 160 ns and falls
  with about 7 ns, where 20 to 40 ns was meant, and its fall couples a kick
  of up to 6 LSB onto the DAC outputs for a few ns (`fine_ramp`).
- The jitter estimate from `.noise` is 4 to 6 ps, far above the 0.5 ps
  stretch figure. Most of it is bias noise integrated from 10 kHz.
- All 128 codes of `lin` take about 20 CPU minutes a sample, so the
  linearity rows run under `make lin` and not in CI.
