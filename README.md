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

RESULTS_TABLE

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
the typical corner, and `make sweep` records the crossed supply and MIM
corners.

## Benches

Every bench runs at the three corners of the specification (tt_27C_1v80,
ss_n40C_1v62, ff_105C_1v98) unless the table says otherwise. CPU times are
from the run named under the results table.

BENCH_ROWS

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
