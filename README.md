# mootrim

mootrim is a calibrated lane-deskew delay line for SKY130. A 7-bit skew code
delays one lane clock in steps of one 128th of the clock's own period:
15.625 ps in the fast range (500 MHz) and 31.25 ps in the slow range
(250 MHz). In the slow range an on-chip loop holds the step at the three
sign-off corners. With fast devices at 105 C and 1.62 V its lock falls below
the DAC's range, and the fast range passes no clock on the drawn line yet.
The whole circuit is hand-written ngspice SPICE on the PDK's
devices, and the calibration logic is SystemVerilog that runs inside ngspice
through d_cosim and Verilator.

```
 clk_in ─50Ω─▶ rx ─ck─┬──────────────────────────▶ line (main, code, range) ──▶ driver ──▶ out
                      │                                 ▲ pg, ng
                      │            imain ─▶ bias (filter while track) 
                      │  iref ─▶ dac (6 b + 4 b sub-step)
                      │            irep ──▶ bias x2 ──pg, ng──┬────────────┐
                      └─▶ launch ──long──▶ line (127 + extra unit) ──┐     │
                          (sequencer) ─short─▶ line (code 0) ◀───────┼─────┘
                              │ cal_clk (ck/8)                       ▼
                              ▼                                   arbiter ──late──┐
                          mootrim_cal (SystemVerilog) ◀───────────────────────────┘
                              └── dac[5:0], fine[3:0], locked, track
```

Three identical lines share one design. The long replica holds all 128 units
and the short one none, and both run from one bias fed twice the main
current. They are launched one period apart, and the arbiter tells whether
128 units take longer than the period. The logic makes a six-step search of
the DAC code, then counts a 4-bit sub-step of 1/8 DAC step up and down with
each decision and moves the DAC code after eight agreeing decisions, so that
the loop dithers on the sub-step's lowest bit. Once it does, `track`
engages the filter in the main line's bias block, whose gate lines stay at
low impedance.

## Results

The line is drawn, and every bench that includes it simulates its
extraction. The figures are from `.ci/run` in a fresh clone of commit
fd33015 on 2026-12-21 (`signoff run signoff/line.toml` beside `signoff run
signoff/mootrim.toml`, which ended SIGNOFF OPEN for both: every failing row
is on the pending list). Each cell gives the extracted figure first and, in
brackets, the schematic figure of the CI run of commit 92b9158, before the
line was drawn (estimated wire loads, I_nom 71.4 uA). The other blocks are
not drawn and keep their estimated wire loads. Rows with mismatch give the
worst of 10 seeded samples, or the sigma of the 10 where the row says so.
Rows marked *make own* left CI, because CI cannot hold them beside the
specification's rows on the drawn line; their figures are from the CI run
of commit 2aa9e43 on 2026-12-20, on the same line.

| row | limit | tt_27C_1v80 | ss_n40C_1v62 | ff_105C_1v98 | status |
|---|---|---|---|---|---|
| full scale, fast (ns) | 1.945 to 2.024 | no clock (1.914) | no clock (1.939) | no clock (no pulses) | pending |
| settling, fast (cycles) | 80 | not shown (not shown) | not shown (not shown) | not shown (not shown) | pending |
| output edge 20 to 80% (ps) | 80 | no clock (26.7) | no clock (35.0) | no clock (no pulses) | pending |
| power at code 127 (mW) | 7, tt only | no clock (6.67) | | | pending |
| carry DNL, whole circuit (LSB) | 0.8, tt only | no clock (5.20) | | | pending |
| lock margin (codes) | at least 1 | 14 (17) | 8 (5) | 2 (7) | met |
| code wander after lock (codes) | 1 | 1 (2) | 1 (1) | 1 (0) | met |
| bias and DAC power (mW, own row) | 1.5, tt only | no clock (1.47) | | | pending |
| replicas' long minus short at the final code (% of T) | printed | 100.2 (101.8) | 99.95 (99.9) | not measured (100.2) | printed |
| full scale, slow (ns) | 3.889 to 4.048 | 3.989 (3.961) | 3.966 (4.028) | 3.928 (4.019) | met |
| settling, slow (cycles) | 80 | fails | 62.5 (not shown) | fails | pending |
| DNL, fast, 10 samples (LSB) | 0.8 | 0.95 (0.85) | 0.89 (0.63) | 1.33, tenth sample failed (1.38) | pending |
| INL, fast (LSB) | 1.5 | 1.51 (1.97) | 0.98 (1.40) | 1.87 (2.18) | pending |
| bit weights against spaced codes, 10 samples (LSB, own row) | 0.2 | 3.91 (5.64) | 2.53 (4.16) | 4.02, nine samples (5.77) | pending |
| DNL of the drawn line alone, 10 samples at tt (LSB, `signoff/line.toml`) | 0.8 | 0.91 | | | pending |
| model full scale against the transistors (%) | 2 | 0.091 | 0.133 | 0.252 | met |
| full-scale error through the -40 to 105 C ramp, model (%) | 2.5 | 0.249 | 0.070 | 0.264 | met |
| full-scale error through the 1.62 to 1.98 V ramp, model (%, own row) | 2.5 | 0.257 | 0.083 | 9.69 | pending |
| logic bench around the model, failures | 0, one run | 0 | | | met |
| unknown output bits after reset in Icarus | 0, one run | 0 | | | met |
| setup slack, stock flow, slow and fast Liberty, 5% derate (ns) | at least 0, one run | 0.19 | | | met |
| hold slack, same run (ns) | at least 0, one run | 0.33 | | | met |
| routing violations, same run | 0, one run | 0 | | | met |
| jitter at code 127, .noise estimate (ps, stretch) | 0.5 | 8.17 (7.13) | 6.65 (6.00) | 9.78 (8.22) | printed |
| replica residual at t8 (codes, own row) | 0.25 | 7.02 (6.67) | 5.14 (5.78) | 8.85 (12.70) | pending |
| lost pulses at 0.85 times the lock current (own row) | 0 | 8 (8) | 1 (0) | 8 (8) | pending |
| output duty at 0.85 times the lock current (%, own row) | 45 to 55 | no pulse (no pulse) | 15.2 (50.3) | no pulse (no pulse) | pending |
| D0 (periods, own row) | 1.3 | 1.821 (1.332) | 1.662 (1.225) | 2.102 (1.561) | pending |
| starved-node ramp (ns, own row) | 0.6 | no pulse (0.671) | 0.545 (0.507) | no pulse (not settled) | pending |
| rising against falling full scale (%, own row) | 1 | no pulse (8.79) | 3.07 (0.62) | no pulse (not measured) | pending |
| DAC DNL, 10 samples (LSB, own row) | 0.5 | 0.24 | 0.27 | 0.21 | met |
| lock at the crossed corners (codes, own row, make own) | at least 1 | -4.1 (0.34) | | | pending |
| replica bias tau (ns, own row, make own) | 1.3 | run stopped (10.07) | 7.24 (7.27) | 12.38 (12.00) | pending |
| main line against replicas (%, own row, make own) | 0.3 | time-out (7.02) | time-out (2.52) | time-out (no pulses) | pending |
| main line against replicas, sigma of 10 samples (%, stretch, make own) | 0.5 | 3.88 (4.28) | 2.88 (2.94) | 4.53 (5.22) | printed |
| replicas' error from unequal lines, sigma of 10 samples (%, stretch, make own) | 0.5 | 0.60 (0.67) | 0.49 (0.51) | 0.83 (1.00) | printed |
| arbiter offset, 10 samples (ps, own row, make own) | 4 | 4.87 (4.87) | 10.25 (10.25) | 3.74 (3.74) | pending |

The model rows come from the `model` bench in the same CI run, which fits
the extracted line, the DAC and the bias block at each corner and runs the
model with the logic in Verilator. The logic and flow rows run once, with no
transistor corner: the flow times the logic at the kit's ss_n40C_1v60 and
ff_100C_1v95 Liberty corners in one run.

"No clock" means that the main line passed no measurable clock at code
127, so the clock-path figures, the power and the carry DNL have no window
to come from: at tt and ff the extracted main line stops passing pulses
after 203 and 171 ns, and at ss the first pulses after reset are lost, so
the rig's marker never reaches the output (`whole`). The lock margin and
code wander come from the loop, which locks at every corner.

The slow range locks and meets its full scale at every corner on the
extracted line. It settles within 63 cycles at ss and fails at tt and ff
(whole-circuit runs on the extracted line carried on to 680 ns): there the
search ends below the balance, and `track` rises only at the
first reversal, well after cycle 80; until then each DAC write moves the
main line's full scale for a few edges, and the sub-step carry takes it out
of its 2% band. The fast range does not work. The drawn line is slower than its
schematic, because each node carries about 24 fF of wiring against the
5 fF estimate, and its D0 at the lock current is 1.83 periods at tt, 1.65
at ss and 2.19 at ff (`survey`). At 500 MHz and code 127 the main line then
stops passing pulses, and the replica bias settles with a tau far above
1.5 ns, so the search decides on a stale bias. The line's units do not
add, so its INL is about 2 LSB. `doc/datasheet.md` lists these limitations, `doc/failures.rst` the
failures met on the way, and `doc/design_review.rst` the review faults with
the run that covers each.

## Set-up and test

The project needs ngspice 45 with d_cosim, Verilator, Icarus Verilog, Magic,
Netgen, KLayout with its Python module (under `$PYTHON_EXE`), the sky130A PDK
under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every bench
against the specification's limits. Two commands set up and build
everything:

```
python3 -m pip install -r requirements.txt
make
```

`make test` runs the Python and logic tests, draws and extracts the line,
then runs `signoff run signoff/line.toml` (the drawn line: DRC, LVS,
extraction and its own linearity row) beside `signoff run
signoff/mootrim.toml` (the whole design, the model, the logic bench and the
stock flow). Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`, which CI prints. `make layout` draws the line in Magic
and writes its GDS under `build/layout/` and `doc/line_layout.png`, and
`make extracted` extracts it and merges each transistor's fingers into
copies for simulation. `make sim` runs the main job, `whole` at the typical
corner.

Some benches run only under make. `make own` runs the project's rows that CI
cannot hold beside the specification's rows on the drawn line (the survey's
crossed corners, `main_step`, `bias_match`, `bias_filter` and `arbiter`,
from `benches/long.toml`, each at its own corners and samples). `make blocks`
runs every block bench at the three corners, `make lin` the 128-code sweep
beside the carry-class `lin` at tt, `make cross` every block's short bench
at the crossed corners, and `make sweep` the survey alone. Their results are
recorded in the datasheet with the run that made them.

## Benches

Every bench runs at the three corners of the specification (tt_27C_1v80,
ss_n40C_1v62, ff_105C_1v98) unless the table says otherwise. The times are
the wall time of each run (one ngspice thread, except where noted) in the CI
run named above, on an 8-core machine where up to eight ran at once, and for
the first 20 minutes sixteen, while `signoff/line.toml` ran beside the top.
That CI run took 109 minutes: `signoff run signoff/mootrim.toml` spent 88
minutes on rows and 19 on the planted faults, most of them on 30 samples of
the full DAC sweep. A later commit split that sweep into `dac_dnl` (the 64
codes that its row reads, about 11 CPU seconds a sample) and `dac_steps`, so
the DAC fault now reruns 30 short samples; `dac_dnl` at ss gave the same
figures with `signoff sim` on that commit, and the whole of CI was not run
again on it.

| bench | what it runs | in CI | time |
|---|---|---|---|
| `whole` | whole circuit, fast range, logic in d_cosim, 265 periods | yes | 60 to 67 min a corner |
| `whole_slow` | whole circuit, slow range, 150 periods | yes | 53 to 56 min a corner |
| `lin` | carry classes, codes 0 and 127 and eight spaced codes at each sample's lock current, 10 seeds and nominal | yes | 6 to 8 CPU min a sample |
| `model` | DAC, line and bias at the corner and on the temperature and supply axes, fit, and the model with the logic in Verilator through both ramps | yes | about 3 min and 5 CPU min a corner, up to three ngspice processes |
| `rtl` | logic bench around the model (208 checks) and the reset test, in Icarus | yes, once | seconds |
| `flow` | stock OpenROAD flow on the logic, sky130hd, slow and fast Liberty | yes, once | about 4.5 min, two threads |
| `line_pulse` | one line at 500 MHz, code 127, 1.0 and 0.85 times the lock current | yes | 3 to 3.5 min a corner |
| `dac_step` | DAC write into the three lines, replica residual at t8 | yes | 4.5 to 5 min a corner |
| `jitter` | `.noise` estimate at code 127 | yes | about 1 min a corner |
| `dac_dnl` | DAC transfer over the 64 codes, 10 seeds | yes | about 11 CPU s a sample |
| `line_dnl` | `lin` on the line alone at the corner's lock current, through a bench mirror (`signoff/line.toml`), 10 seeds at tt | yes | 8 to 13 min a sample beside the top |
| `survey` | replica pair at fixed bias, seven corner combinations | no, `make own` | about 19 min |
| `main_step` | main line after a code step against the replica pair, 800 ns | no, `make own` | over 30 min a corner on the extracted line |
| `bias_match` | main line against the replica pair at one DAC code, 10 seeds | no, `make own` | about 6 CPU min a sample |
| `bias_filter` | replica bias step and main filter | no, `make own` | about 10 min a corner |
| `arbiter` | offset search with the line-output buffers, decision time, 10 seeds | no, `make own` | under 1 CPU min a sample |
| `dac_steps` | DAC sub-steps and moves at four sub-steps and four codes, output voltage | no, `make blocks` | about 1.5 CPU min a corner |
| `lin_sweep` | all 128 codes at tt, beside `lin` on the same line | no, `make lin` | about 17 CPU min |
| `handover` | main bias alone, kick of the filter hand-over when `track` rises | no, `make blocks` | seconds |
| `stage_dc`, `stage_units`, `dac_settle` | line and DAC budgets (the first two on the schematic) | no, `make blocks` | 0.1 to 5 CPU min a corner |
| `rx`, `launch`, `driver` | receiver, sequencer, output edge | no, `make blocks` | 0.1 to 2.5 CPU min a corner |
| crossed corners | each block's short bench at four crossings (`benches/cross.toml`) | no, `make cross` | about 40 CPU min |

## Files

| folder | contents |
|---|---|
| `spice/` | one subcircuit a block, and the top `mootrim` |
| `layout/` | the line's Magic script, its picture and the finger merge |
| `rtl/` | calibration logic, its d_cosim wrapper and the line's real-number model |
| `flow/` | OpenROAD-flow-scripts settings and constraints for the logic |
| `benches/` | ngspice decks and the scripts of the command benches |
| `mootrim/` | measurement code used by the benches' scripts |
| `tests/` | pytest tests, the logic testbenches, planted faults and test inputs |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |
