# mootrim

mootrim is a calibrated lane-deskew delay line for SKY130. A 7-bit skew code
delays one lane clock in steps of one 128th of the clock's own period, and an
on-chip loop holds that step in picoseconds over -40 to 105 C and 1.62 to
1.98 V: 15.625 ps in the fast range (500 MHz) and 31.25 ps in the slow range
(250 MHz). The whole circuit is hand-written ngspice SPICE on the PDK's
devices, and the calibration logic is SystemVerilog that runs inside ngspice
through d_cosim and Verilator.

```
 clk_in ─50Ω─▶ rx ─ck─┬─────────────────▶ line (main, code, range, track) ──▶ driver ──▶ out
                      │                        ▲ imain
                      │          dac ──────────┼ ilong ──┐        ┌─ ishort
                      │  iref ─▶ (6 b + fine)  │         ▼        ▼
                      └─▶ launch ──long──▶ line (127 + extra unit) ──┐
                          (sequencer) ─short─▶ line (code 0) ────────┤
                              │ cal_clk (ck/8)                       ▼
                              ▼                                   arbiter ──late──┐
                          mootrim_cal (SystemVerilog) ◀───────────────────────────┘
                              └── dac[5:0], fine, locked
```

Three identical lines share one design. The long replica holds all 128 units
and the short one none. They are launched one period apart, and the arbiter
tells whether 128 units take longer than the period. The logic makes a
six-step search of the DAC code, then tracks one code at a time, and after
lock it adds the last decision as a one-step `fine` current, so that the main
line's filtered bias follows the balance point between two codes.

## Results

All figures are from `signoff run signoff/mootrim.toml` in a fresh clone
on 2026-12-20 (the CI command), on schematic transistors with estimated wire
loads, fast range unless marked. No block is drawn yet, so there is no
extracted figure, and the real-number model is not built yet. "lost" means
that the main line dropped clock pulses at code 127, so the clock-path
figures could not be measured.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | status |
|---|---|---|---|---|---|
| full scale, fast (ns) | 1.945 to 2.024 | lost | 1.985 | lost | pending |
| full scale, slow (ns) | 3.889 to 4.048 | 3.655 | 3.949 | 3.276 | pending |
| settling, fast (cycles) | 80 | 182.6 | 182.7 | 62.6 | pending |
| settling, slow (cycles) | 80 | 62.4 | 62.5 | 62.4 | met |
| output edge 20 to 80% (ps) | 80 | lost | 34.6 | lost | pending |
| power at code 127 (mW) | 7, tt only | lost | 6.04 | lost | pending |
| carry DNL, whole circuit (LSB) | 0.8, tt only | lost | 0.94 | lost | pending |
| lock margin (codes) | at least 1 | 18 | 21 | 16 | met |
| code wander after lock (codes) | 1 | 3 | 3 | 1 | pending |
| lock at the crossed MIM and supply corners (codes, own row) | at least 1 | 7.25 | | | met |
| jitter at code 127, .noise estimate (ps, stretch) | 0.5 | 3.7 to 5.5 over the corners | | | printed |
| DNL and INL, fast (LSB) | 0.8 and 1.5 | 1.93 to 2.23 and 2.04 to 2.36, 8 mismatch samples at tt on an earlier line, `make lin` | | | pending |

The slow range locks at every corner within 63 cycles. In the fast range the
replica bias settles too slowly for a DAC write four periods before the next
launch, so the search ends 3 to 8 codes low at tt and ss and tracking then
walks up at one code per 64 periods. At tt the main line is then starved and
loses pulses at code 127, and at ff its code-0 delay of 2.1 periods leaves
too little margin for the 1 ns clock pulses. `doc/datasheet.md` lists these
limitations, `doc/failures.rst` the failures met on the way, and
`doc/design_review.rst` the review faults with the test that covers each.


## Set-up and test

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, the
sky130A PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges
every bench against the specification's limits. Two commands set up and build
everything:

```
python3 -m pip install -r requirements.txt
make
```

`make test` runs the Python and logic tests, then `signoff run
signoff/mootrim.toml`. Only a run whose last line is SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. `make sim` runs the main job, `whole` at
the typical corner. `make blocks` runs every block bench at the three
corners, `make lin` the linearity runs, and `make sweep` the survey of the
crossed supply and MIM corners. These are too long for CI or read by no
locked row, so their results are recorded in the datasheet.

## Benches

Every bench runs at the three corners of the specification (tt_27C_1v80,
ss_n40C_1v62, ff_105C_1v98) unless the table says otherwise. CPU times are
from the run named under the results table.

| bench | what it runs | in CI | time |
|---|---|---|---|
| `whole` | whole circuit, fast range, logic in d_cosim, 265 periods | yes | 31 min a corner |
| `whole_slow` | whole circuit, slow range, 115 periods | yes | 30 min a corner (ss included) |
| `survey` | one line at fixed bias, five corner combinations | yes, once | about 17 CPU min, on two processes |
| `jitter` | `.noise` estimate at code 127 | yes | under 1 min a corner |
| `lin` | trim search and all 128 codes, mismatch samples | no, `make lin` | 20 CPU min a sample at tt (about 1180 s) |
| `stage_dc`, `stage_units`, `bias_filter`, `dac_step`, `dac_dnl`, `fine_ramp` | line, DAC and bias budgets | no, `make blocks` | 0.1 to 5 CPU min a corner |
| `rx`, `launch`, `arbiter`, `driver` | receiver, sequencer, arbiter offset, output edge | no, `make blocks` | 0.1 to 2.5 CPU min a corner |

The whole-circuit times are the wall time of each ngspice run (one thread)
in the CI run on an 8-core machine, where all six ran at once; the whole of
`signoff run` took 31 minutes. The survey, `lin` and block times are from
`signoff sim` runs while designing. A machine with two cores needs about three times
as long for the six whole-circuit runs.


## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `mootrim` |
| `rtl/` | calibration logic and its d_cosim wrapper |
| `benches/` | ngspice decks and the scripts of the command benches |
| `mootrim/` | measurement code used by the benches' scripts |
| `tests/` | pytest tests, the logic testbench and test inputs |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
