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

LIMITATIONS
