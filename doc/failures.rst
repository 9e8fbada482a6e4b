Design failures
===============

Each entry is a failure met while building mootrim, with its cause and the
fix that was made.

Calibration logic and co-simulation
-----------------------------------

``vlnggen`` took the Verilator options
   ``ngspice vlnggen --top-module ...`` failed because ngspice parsed the
   options itself. A ``--`` now ends ngspice's own options.

Library built as a hidden ``.so``
   vlnggen names its output after a ``.v`` source, so the SystemVerilog
   build came out as ``.so``. The Makefile renames it.

Failed builds passed
   ngspice exits 0 when Verilator fails. The Makefile checks that the library
   exists instead of trusting the exit code.

Reset ignored in Verilator
   With ``rst_n`` low from time 0 Verilator saw no falling edge, so ``dac``
   read 0 instead of 32. The library is built with ``--x-initial-edge``.

1 ns output delay in d_cosim
   d_cosim has a 1 ns output delay of its own, apart from the bridges. Every
   ``d_cosim`` model sets ``delay=10p``.

``$isunknown`` in Icarus 13
   It returned 1 for fully known values. The testbench compares the
   reduction XOR against ``1'bx`` instead.

No reset edge in Icarus
   A ``rst_n`` that starts at 0 gives no falling edge, so the outputs stayed
   unknown. The testbench starts ``rst_n`` unknown, so the first reset is a
   real edge.

Limit cycle at a code move
   The first sub-step counted 0 to 7 and jumped 7 to 0 on a move up. When
   the balance lay between (n, 7) and (n+1, 0), one sub-step apart, the
   6-bit code toggled between n and n+1 every eight decisions for ever, in
   about one lock point in eight. An Icarus bench with the balance placed
   there showed it (40/7 for eight decisions, then 41/0 for eight). The
   sub-step now counts 0 to 15 and a move jumps 15 to 7 or 0 to 8, so
   ``8 dac + fine`` is unchanged by a move and every balance can be dithered
   on without one.

Move with the count short of its end
   With 16 sub-steps, eight late decisions after the search take the count
   from 4 only to 12, so a move after eight agreeing decisions stepped the
   current by four sub-steps. A move now needs eight agreeing decisions and
   the count at its end, and the run counter holds at seven until then. The
   logic testbench catches both wrong variants (46 and 14 failures on
   scratch copies).

Setup time from ``late`` in the stock flow
   The first flow run missed setup by 4.83 ns at the slow corner: ``late``
   is valid only 1 ns before the ``cal_clk`` edge at t4, and it passed
   through the sub-step adder, the carry test and the DAC increment, 15
   cells and 6.0 ns (``flow``, path from ``late`` to ``dac[4]`` in the
   flow's final report). The logic now forms both next states from the
   registers alone and lets ``late`` only select between them, in a module
   that synthesis keeps. A plain ``mux2`` select still missed by 0.14 ns
   (0.77 ns from select to output at the slow corner), so the candidates
   are inverted and each bit maps to ``mux2i``. Setup slack is now
   +0.19 ns. A yosys equivalence proof shows that every register behaves as
   before.

Icarus and a function reading module signals
   An intermediate version read the registers inside the next-state
   function from module scope. Icarus does not re-evaluate a continuous
   assignment when a signal read only inside the function changes, so the
   logic's testbench left 13139 outputs unknown. Every register is now
   passed to the function as an argument.

Output budget of the logic
   Flip-flop to output takes 2.25 to 2.31 ns at the slow corner (clock
   tree, clock-to-Q, output buffer), against the 1.5 ns that a replica tau
   of 1.5 ns left before t8. The 8 ns from t4 to t8 are now split as
   2.5 ns for the logic and 5.5 ns for the bias, so the replica tau row is
   tightened to 1.3 ns.

Measurement code
----------------

Delays mixed from two codes
   The first window rule kept the last four input edges of each window, but
   at code 127 the line delay is about 2.1 periods, so an edge launched late
   in the window leaves after the next code change and reads both codes.
   ``window_delays`` now keeps only edges that enter and leave inside the
   window.

Code step read as a lost pulse
   The pairing called any jump of half a period between successive delays a
   lost pulse. A 0 to 63 or 64 to 127 step moves the delay by 63 LSB, which
   is more than half a period once full scale is 1.6% long, still inside the
   limit. A synthetic record with a 1.02 ns step at 2 ns failed. The limit is
   now 0.75 periods against the median of the five delays before, which also
   catches an extra pulse that shifts the pairing in two half-period steps.

Walking code called settled
   The settling figure took the last code of the run as final, so a code
   still walking up at one code per 64 periods read 182.6 cycles. It is now
   printed only when at least eight decisions follow the last 6-bit move and
   ``fine0`` takes both values over the last eight of them, and when the
   main line's code-127 delay has drifted by 0.3% or less between its first
   window and the end of the run. A loop parked at a DAC end toggles
   ``fine0`` on its way to the end of the sub-step, so the check uses the
   last eight decisions and not all of them.

Climbing count read as a dither
   ``fine0`` also takes both values while the 4-bit count climbs in one
   direction, and the count can run 15 decisions without a move, so a loop
   still moving read as settled (62.05 cycles in a test). The count must
   also turn back within the last eight decisions.

Code 0 read long after code 127
   The first carry-class ``lin`` at tt gave a DNL of 1.60 LSB at carry 0
   and an INL of 7.56 LSB, because code 0, measured right after code 127,
   read about 25 ps long, and d(0) enters every bit weight. Ten code-0 edges
   after code 127 (run ``settle_tt``, 6 ns apart) went 2689, 2670, 2666,
   2664 and 2663 ps. With 2 nF on both gate lines the same run moved only
   from 2729 to 2719 ps, so about 16 ps was the replica-sized gate lines
   settling (tau near 10 ns), and the rest the off bottom plates creeping
   (bit-6 plate of cell 1 from -0.371 to -0.322 V over five cycles).
   ``lin`` now drives one even edge train, adds three unmeasured edges
   where 31 or more units turn off, and measures code 127 again at the
   end. DNL went to 0.76 and INL to 1.97 LSB at tt, within 0.05 LSB of the
   128-code sweep.

Search code lost between transients
   A vector made in the ``lin`` search vanished with its plot at the next
   ``tran``, so the next trial code was empty ("RHS invalid"). The fit is
   kept as a string variable.

Delay line, DAC and bias
------------------------

Inline comments read as devices
   ``*`` starts a comment only at the start of a line in ngspice. Size
   comments beside devices use ``$``.

No short low-threshold PMOS
   ``pfet_01v8_lvt`` has no model at 0.15 um. The switching PMOS uses
   0.35 um, its shortest length.

Long filter device stopped the ss run
   An nfet of W=0.42, L=20 fails the model's Pclm check at ss, which voids
   the deck. The filter resistor is three L=10 devices in series.

Corner spread beyond the DAC's span
   With L=0.15 starving devices sized for a 0.15 V saturation voltage, ss
   needed 247 uA and ff 37 uA, a spread of 6.6 against the DAC's 2.33. DIBL
   in the short starving devices and slow standard-threshold switching
   devices caused it. L=0.3 starving devices and wider low-threshold
   switching devices brought the spread down to 1.7.

DC sweeps stalled at ss
   The floating bottom plates of off units stopped every ``.dc`` point in
   gmin stepping. ``stage_dc`` ramps its input over 400 ns instead.

Low bits on one parity of stages
   The first line put bit 3 on every even stage, so bit 3 and the low bits
   loaded falling and rising outputs unequally whenever the PMOS and NMOS
   currents differ. Each low bit now sits on as many odd stages as even
   ones.

DAC bits at unequal current density
   Bits built as single devices of width 2 to 64 um ran at different current
   densities, so bit 0 and the fine cell gave 0.82 LSB and the DNL was
   0.81 LSB at ss with no mismatch. Every current device of the DAC, the
   reference included, is now a multiple of one 2 by 4 um unit, and the DNL
   is below 0.01 LSB at every corner.

First edge after a code change
   An off unit's bottom plate is grounded while its unit is on. The first
   falling edge after it is switched off pushes the plate below ground, so
   the junction of its switch clamps and that edge is slower (0.43 ns after
   a change from code 127 to code 1). The benches measure only edges after
   the first one of each window.

Main line short of the replicas at 500 MHz
   At the same DAC current the main line's full scale came out 6.3% (tt)
   and 3.2% (ss) short of the replica pair's (``main_step``). Its rising
   full scale, 1.855 ns at tt, matches that of ``line_pulse``, where each
   edge starts from a node that has not settled after the last one, while
   the replicas run one launch in eight from settled nodes. Open, with the
   pulse loss of the same cause.

Starving PMOS without headroom at ss
   A standard-threshold starving PMOS sized for a 0.37 V saturation voltage
   put the PMOS gate line at 0.11 to 0.2 V at ss, so the NMOS device that
   sinks the diode current left saturation and full scale stayed above
   2.74 ns at any current (operating point of the bias at 100 to 300 uA).
   The starving PMOS went back to W=150, L=0.3 at about 0.16 V.

Switching devices set the ss lock current
   The switching devices sit in series with the starving devices and see
   the previous node's slow ramp, so at ss, 1.62 V and -40 C they limit the
   current. Lock searches over cell variants gave a ss to ff current ratio
   of 3.6, 2.55, 2.22 and 2.03 for lvt switches of 8/3, 8/6, 10/8 and
   12/10 um, while D0 at ff grew from 1.22 to 1.77 periods. The switches are
   8 um PMOS and 6 um NMOS, which fits the DAC at every corner but leaves
   tt and ff short of pulse margin.

Bias gain drift over corners
   The bias mirrors outside the starving ratio had L=0.5 and 1, and their
   drains move with the supply, so the starving current per DAC microampere
   fell 23% from ff to ss (operating point at 100 uA). L=2 mirrors brought
   the ratio to 0.93 and the lock spread from 2.19 to 1.98.

Unit switch lag
   The 3.2 um unit switch lagged its node by 3.92 ps at ss, against 3 ps.
   It is 4.8 um per unit now, which raised D0 from 1.13 to 1.32 periods at
   tt and from 1.33 to 1.57 at ff (``line_pulse``).

Restoring buffer too slow
   A two-inverter buffer after each starved node was tried so that the next
   cell's switching devices see a sharp edge. The starved part alone takes
   128 ps a cell at code 0 at tt, about 1.02 periods over 16 cells, and the
   buffer's first inverter reads the slow starved ramp, so the best pair
   (3/1.2 lvt, then 3/1.5) took 94 to 100 ps. A lock run at tt gave D0 of
   1.855 periods. D0 of 1.3 periods leaves about 37 ps for the pair, and the
   second inverter alone takes 48 to 97 ps at ss, so the buffer was dropped.

Eight cells and small starving devices
   Eight buffered cells of 16 positions locked at tt with D0 of 1.33
   periods, but their code-127 ramps were 0.77 to 0.89 ns, ``line_pulse``
   lost every pulse at tt, and ss did not lock (full scale stopped at
   2.28 ns). A low-threshold starving PMOS of W=12, L=0.35 ran out of
   headroom at ss (pg at 0.15 V, full scale stuck at 2.21 ns even at
   2.3 mA). A plain chain with small starving devices gave D0 of 1.63
   periods at tt and doubled the ss lock current, and its replica tau was
   still 5.5 ns at 3.2 mW of bias. The line kept its starving devices.

Slow copy mirror in the bias
   A 16-code step moved the bias block's copy node to 63% in 6.0 ns at ss
   and 6.3 ns at ff, ahead of pg at 8.2 and 8.5 ns. The copy diode went from
   W=4, L=2 to W=2, L=1, with its mirror scaled alike, and the copy node now
   takes 2.06 ns at ss. The standard-threshold bypass PMOS was off at ss,
   where the control node sits near 0.65 V, so both bypass devices are
   low-threshold now.

Filter hand-over kick
   In ``whole_slow`` at ff the main line's code-127 delay moved by +7.1%
   between its first window and the end of the run, after ``track`` rose at
   cycle 134. A bias block alone at the lock current, with ``track`` stepped
   high (``handover``, run at the three corners), showed the
   cause: the bypass devices left their channel charge and gate feedthrough
   on the control node, which jumped by +14.9 mV at ff (pg +6.8 mV), +1.2 mV
   at tt and -6.9 mV at ss, and recovered through the filter over several
   hundred ns. Half-width dummy devices on the control node, switched the
   other way, take the charge back. The jump is now -1.1, -1.0 and -1.0 mV
   at ff, tt and ss (pg -0.46, -0.49 and -0.56 mV). Dummies of 0.8 and 0.9
   times half width were also run and left a larger jump at ss.

Units that do not add
   The carry-class ``lin`` found the delay of code 127 longer than the sum
   of the seven bit weights by 3.8 to 5.5 LSB at every corner, so the
   INL built from the weights misses the spaced codes by far more than
   0.2 LSB (``lin_weights``), and the measured INL is 1.97 LSB at tt and
   2.18 LSB at ff. A run at tt with every unit switch replaced by an ideal
   switch (no on-resistance and no off residual, scratch copy) still missed
   by 3.8 LSB, so the switch lag of the design review is not the main
   cause. The suspect is the next cell's delay, which depends on its input
   ramp and so on the same code; no run has shown it yet, and the row stays
   open.

Main bias path mismatch
   ``bias_match`` gave the main line a full-scale sigma of 2.9 to 5.2%
   against the replica pair over 10 seeds. With the DAC replaced by ideal
   currents (scratch copy, tt) the sigma stayed 4.83%, so the bias blocks
   and not the DAC set it. The device that dominates is not shown yet, and
   the stretch row stays open.

Sub-step cells from stacked units
   Sub-step cells made of 8, 4 and 2 unit devices in series carried 0.875,
   0.89 and 0.93 of their nominal share at tt (0.86 to 0.94 over corners),
   so the carry gap was 0.2 LSB. The sub-step cells now sit on a gate line
   of their own, set from one unit's current into a diode of eight units
   with both ends cascoded to the outputs' drain voltage.

Slow DAC settling after a carry
   With plain on/off switches, a write from 31/7 to 32/0 was still 0.6 to
   1.2 LSB off after 8 ns. The channel charge of the off units, in triode,
   kicked the unit gate line by 20.7 mV, which recovers with about 40 ns.
   Every branch now steers its current to the output or to a dump node, and
   the same write settles to 0.004 LSB. A 16-code search write still leaves
   0.11 to 0.22 LSB after 8 ns (``dac_settle``).

Receiver, launch, arbiter and driver
------------------------------------

Arbiter reference off mid-rail
   The first arbiter compared ``long`` with a shorted long-channel inverter
   as reference. It settled at 0.69 to 0.82 V, so the latch hardly resolved
   with ``long`` absent and ``late`` never set, and a resistor divider at
   half supply was still unresolved 80 ps after the clock. The latch now
   compares a slow ramp of ``long`` with an identical ramp of ``short``, and
   a mirror latch clocked by ``long`` gives both inputs the same load.

Launch on the first edge
   A Johnson counter reset to 0000 launched ``long`` and ``short`` on the
   same first edge. The last stage stores its complement, so reset leaves
   the counter in the state before t0, and ``cal_clk`` comes from a separate
   flop that resets low.

Arbiter offset from its input stage
   With 10 mismatch samples the arbiter's offset reached 14.3 ps at ss and
   7.8 ps at tt. Splitting the offset into the skew of the two ramps at the
   latch and the rest (``arbiter`` at ss, 10 seeds) gave the input stage a
   sigma of 6.5 ps and the latch 2.3 ps. The input inverters and the ramp
   devices got nine times their gate area at the same W/L, and the worst
   samples are now 10.25 ps at ss, 4.87 ps at tt and 3.74 ps at ff, with a
   decision time of 631 ps at ss. Four times the area on the clock
   inverters, and the input pair with twice the ramp drive, were also run
   and gave less with a slower decision. The row stays open.

Launch too slow inside the offset search
   With the launch block in the arbiter deck, each search transient took
   62 s against 8.7 s, and a sample took 12 minutes. The offset search runs
   on the line-output buffers alone, and the launch's own mismatch is
   listed apart (11.2 ps at tt in one of 10 samples of ``launch``).

Timestep too small at 2 ps
   The receiver and launch decks stopped with "timestep too small" at 16 ns
   with a 2 ps print step, and ran with 1 ps or 1.7 ps. They use 1.7 ps.

Oversized receiver
   The first receiver drew 205 uW at tt for about 30 fF of load. Halving
   every width gave 125 uW with edges still at or under 40 ps at ss.

Benches
-------

Lost vectors and redirection in ``.control``
   ``>`` inside ``let`` is read as output redirection (``gt`` is used), and
   vectors made after a ``tran`` or ``op`` vanish with its plot, so search
   variables are made first or kept with ``setplot const``.

Stale measures
   A failed ``meas`` keeps its old value. ``stage_units`` read identical fall
   delays in two windows and negative delays at ff before its windows were
   lengthened to 11 ns and checked against the smallest step.

Threshold from an unsaved node
   ``dac_step`` took its half-supply threshold from ``v(vdd)`` without saving
   it and failed after its whole transient.

Step size in ``bias_match``
   KLU with trtol 1 and a 100 ps step limit moved ``main_replica_pct`` by
   0.8% against the default solver, a 50 ps limit by 0.24% and 35 ps by
   0.07%. The deck uses KLU with a 20 ps limit, which matched exactly.

Jitter probes on the shared gate lines
   The line part of ``jitter`` read 3.16 ps at tt against a hand estimate
   of 1.09 ps from the starving devices' white noise. The probe devices
   sat on the shared gate lines, whose noise is common to every cell and
   already counted in the bias part, so at 100 MHz their drain noise was
   2.3 (PMOS) and 2.4 (NMOS) times the device's own (19.06 against
   8.20 pA/sqrt(Hz) for the PMOS with the probe gates filtered). Each probe
   gate now reaches its line through 1 GOhm and 1 uF, and the line part
   reads 1.32 ps.

Ramp measure voided ``line_pulse``
   At the crossed corners, where a starved node never reaches 10% or 90%
   of the supply, the ramp measure failed and the run was void. Every mark
   now starts at -1, is checked, and a node that never reaches it prints
   the reason instead of a ramp.

Bias filter node left behind
   While ``track`` was low the filter node charged from the diode only
   through the 0.5 MOhm filter resistor and its 1.7 pF capacitor, so it lagged
   the search by microseconds. When ``locked`` rose, the main line took a
   bias several codes old, its full scale came out 3.6% short in the slow
   range, and at code 127 it lost clock pulses. The filter node is now held
   on the diode while ``track`` is low, and the starving gates alone make the
   filter capacitance (tau 4.6 us).

Keeper on off groups
   A 200 kOhm keeper from each off group's bottom plate to mid-rail was tried
   against the history of floating plates. Each keeper loaded its group by
   about 4 ps, so the delay of a code depended on how many groups were off
   (the 63 to 64 step grew to 125 ps). It was removed; the history effect
   stays open.

Replica bias too slow
   The starving gates of one line hold about 6 pF, and the diodes carry about
   100 uA, so the replica bias settles with a tau of 4 to 9 ns against the
   1.5 ns budget. The NMOS gate line now takes the full diode current instead
   of half. The rest stays open, because four times the diode current does
   not fit the power budget.

Slow rise of the fine current
   The fine cell's gate charged through an L=6 device whose source sits near
   0.7 V, so the fine current rose with a tau of 76 to 160 ns and fell with
   7 ns. Inside the loop the decisions stayed late while the fine current
   crept up, and tracking walked three codes past the balance in 400 ns (a
   code wander of 3 at tt and ss). That device is now L=1, and the rise
   takes 20 to 39 ns.

First pulse lost in ``line_pulse``
   The first clock pulse after the operating point is lost in the line, so
   pairing by index read full scale a whole period long (3.57 ns). The bench
   starts with one wide pulse, which every line passes.

Replica tau capped by the next launch
   ``bias_filter`` read tau from the launched replicas. Every run gave 7.96
   to 7.99 ns, which is exactly the t8 launch at 38.05 ns: the launch kicks
   the gate lines, so any tau above about 8 ns read as 8 ns. Tau is now read
   on a second replica pair that is never launched and has its own supply,
   and reads 10.0 ns at tt and 12.0 ns at ff on the same files.

Layout of the line
------------------

Gate pads too close (poly.2)
   The first DRC run found the starving NMOS and starving PMOS gate pads
   0.18 um apart where they overlapped in x, in both decks. The starving
   PMOS moved right, and the ng and pg lines are 0.55 um apart.

MIM units too close to their neighbours (capm.2b_a, capm.11)
   At a 4.4 um tile pitch each unit's bottom plate came 0.74 um from the
   next unit's MIM, and the cell output's metal3 ran 0.7 um above the top
   row of bottom plates (16 errors in KLayout, 5656 marks in Magic, read
   from their positions in Magic's DRC log). Magic wants 1.34 um, and the
   kit's MIM cell has a 1.66 um bottom-plate extension on one side. The
   tile is 5.1 by 3.6 um, and the output's metal3 starts above the array.

Range gates far from a tap (LU.2)
   Folding the range gates into two rows left their NMOS more than 15 um
   from a substrate tap (42 marks in Magic). A tap strip runs under them.

Metal3 spacing at the range gates and the output (met3.2)
   The range and vddb risers ended 0.22 um apart after the gates were
   folded, and a narrowed output riser left a 0.285 um notch against a via
   pad. The range riser moved left and the riser kept its width.

Extracted line slower than its schematic
   At 61.3 uA and tt the extracted line's D0 is 1.92 periods against 1.24
   on the schematic (``line_pulse``, ``signoff sim`` with and without
   ``--schematic``), and its full scale 7.6% longer at a fixed current
   (``line_dnl``). Each cell node carries 24 fF of wiring against the 5 fF
   estimate: 12.2 fF to its own cell's bottom plates, of which about 8 fF
   is the kit's MIM cell itself (0.51 fF top to bottom per unit, extracted
   alone), 4.5 fF to ground and the rest to the neighbouring devices and
   nodes. Each bottom plate adds about 3 fF to the off units' residual. The
   same extracted netlist with every wiring capacitor removed gave 1.40
   periods, so the wiring is three quarters of the increase and the drawn
   devices the rest. The devices differ from the schematic in their
   fingers (the starving PMOS is 20 fingers of 7.5 um, which select
   another model bin than one 150 um device) and in their junctions; which
   of these dominates was not run. The lock currents rose by 8% (tt) to
   12% (ss) (``survey``), so I_nom went from 71.4 to 82.7 uA (19 reference
   units instead of 22), and the benches run at the new lock currents. The
   D0 and pulse rows stay pending.

Extracted fingers tripled the simulation time
   Magic extracts every finger as a transistor of its own, 1078 in the
   line against 372 in the schematic, and ``line_pulse`` at tt took 6 min
   14 s against 1 min 53 s on the schematic. ``make extracted`` merges
   fingers with equal nets and sizes into copies (m and mult, which the
   kit's mismatch scales by), and signoff simulates that netlist through
   the ``extracted`` key. The same run took 2 min 26 s and gave a D0 of
   1.919 against 1.909 periods on the fingers, within the bench's time
   step.

Timestep too small on the extracted line
   Two runs of the CI run of 2026-12-20 on the extracted line stopped with
   "timestep too small": the first transient of ``bias_filter`` at tt at
   100 ns (on the track source's branch) and the last transient of ``lin``
   in the tenth sample at ff at 206 ns (on the input source's branch). Both
   are at a source edge. Neither happened on the schematic. The cause was
   not run down and the benches were not changed, so both rows miss those
   runs.

``main_step`` stopped at its time limit
   On the extracted line ``main_step`` ran past the 30 minutes that its
   bench allows at every corner of the CI run of 2026-12-20 and was
   stopped, so the row has no figure. It took 24 to 28 minutes on the
   schematic, and the whole-circuit runs took 70 to 80% longer on the
   extracted line. The limit was not raised in that run.

Whole-circuit benches
---------------------

Ambiguous operating point
   The logic's outputs are unknown at the operating point, and the DAC
   bridges then drove every logic pin to mid-rail. Gmin stepping settled in
   a state with 132 mA of crowbar current and the DAC reference far off, and
   the main line stayed dead for 250 ns in one run and not in another. An
   unknown output now reads 0, and the operating point converges directly.

Slow DAC reference at power-up
   Started from zero with ramped supplies, the DAC reference node charges
   its 20 pF of mirror gates from 20 uA and needs about 1 us. The benches
   start from the operating point, and the datasheet asks for reset to be
   held for 2 us after the supplies are up.

Pulses lost at start-up
   The first clock pulse after the operating point is lost in the line, so
   input and output edges cannot be paired by count from the start. The
   bench leaves out one clock pulse before reset release as a marker and
   pairs edges from it.

Marker pulse swallowed in the fast range
   With the re-sized line the first two clock pulses after the operating
   point are lost in the main line at tt and ss, and the rig's marker was
   the third pulse, so the output showed no gap and no clock-path figure
   could be paired (``whole`` at tt and ss, first output edge at 10.35 ns
   for inputs from 1.03 ns). The fast deck now cancels pulse 4 and releases
   reset at 7.25 periods. The slow range passes its first pulses and keeps
   pulse 2.

Inaccurate fast settings
   ``bypass=1`` with the default trtol of 7 and a 100 ps step limit ran
   2.5 times faster but moved line delays by up to 63 ps against a 2 ps
   reference run. The whole-circuit rig uses KLU with trtol 1 and a 100 ps
   step limit (about 4 ps), and ``lin`` uses trtol 0.3 (about 2 ps).

Real-number model
-----------------

Edges too close in the fit runs
   With input edges 2.5 ns apart the first tt fit read code 0 as 3831 ps
   falling and 3937 ps rising against 3951 and 3944 ps at code 1, so bit 0
   came out four times too heavy. The first edge after the operating point
   is slow and shrinks the pulse behind it. Each edge now leaves the line
   before the next one enters.

Bench mirror instead of the bias block
   Fed through a bench mirror of the nominal ratio of 1.375, the fit put
   the ss lock at 137 uA, above the DAC's top of 118 uA, and ``track``
   never rose in the ramp. At the same input current the bias block gives
   the starving devices 1.11 (tt) and 1.22 (ss) times the current of that
   mirror. The model's line runs now go through ``mootrim_bias``. The
   fixed-current mode of ``lin`` (``line_dnl``) still uses the nominal
   ratio, so it runs the line at about 0.82 to 0.90 of its lock current;
   this is not corrected yet.

Logic never reset in the ramp
   With ``rst_n`` starting at 0 there was no falling edge, so Icarus left
   the flip-flops unknown and Verilator never reset them. ``rst_n`` now
   starts unknown, and the ramp is built with ``--x-initial-edge``.

CI run time
-----------

CI over its time limit with the drawn line
   With the extracted line, ``signoff run signoff/mootrim.toml`` took
   136 minutes of rows and 18 of the planted fault on 8 cores, and CI was
   stopped at its 7200 s limit. A whole-circuit run takes 50 to 63 minutes
   a corner and a ``lin`` sample 5 to 9. The whole-circuit rig costs about
   16 ms an iteration, three quarters of it in device evaluation (``rusage``
   of a 40 ns run at tt: 12678 iterations, 287 s, 204 s of load), and the
   extracted line was only 10% slower than its schematic on the same run.
   Device bypass (a ``bias_match`` sample: the long replica 21 ps early,
   and ``lin`` read a DNL of 1.93 LSB), Gear integration (366 s against
   287 s on the same run) and a 50 ps step limit in ``bias_match`` (0.18
   and 0.23% moves) were tried and rejected. The survey, ``main_step``,
   ``bias_match``, ``bias_filter`` and ``arbiter`` rows, each about a
   whole-circuit run or ten samples a corner, now run under ``make own``,
   ``signoff/line.toml`` runs beside the top, and ``dac_dnl`` is cheaper
   (next entry). The CI run of commit fd33015 then took 109 minutes, 88 of
   them rows and 19 the planted faults.

gmin stepping in every ``dac_dnl`` point
   With mismatch on, every point of a DC sweep of the DAC needed dynamic gmin
   stepping, about 0.2 s a point, so a sample of the 1024-point grid took 4
   to 7 minutes in CI. A sweep of the supply by 1 mV steps needed it just the
   same, and with ``MC_MM_SWITCH=0`` it did not, so the cause is the
   mismatch models under the simulator's compatibility mode, not the large
   code steps (a Gray-coded sweep needed it as often). Raising ``itl2``,
   ``abstol``, ``vntol`` or ``reltol`` and adding ``rshunt`` did not remove
   it. The sweep was first cut to every code at the four sub-steps that the
   moves use and every sub-step at four codes, 320 points instead of 1024,
   with the same DNL, INL and sub-step extremes on the sample checked
   (``dac_dnl`` at tt, seed 2). In the CI run of commit fd33015 the planted
   DAC fault still took 19 minutes, its 30 samples running two at a time,
   so the row's bench ``dac_dnl`` now sweeps only the 64 codes that
   its row reads (about 11 CPU seconds a sample, the same figures at ss),
   and ``dac_steps`` keeps the 320 points under ``make blocks``.
