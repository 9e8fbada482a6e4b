Design review
=============

The plan was reviewed against the specification before any circuit work.
Each fault below was shown with a worked case, and the plan was changed before
sizing. The last column names the test or run in
this project that covers the row. Where the first build still misses a row,
the status below the table says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Bang-bang tracking toggles the code every eight decisions. Each toggle
       scales the whole main-line delay, D0 included, by one DAC step (about
       1.5 LSB at code 63 and 3 LSB at code 127), so a toggle between two
       measurement windows corrupts the carry DNL and full scale.
     - high
     - The main line's bias is low-passed (tau of 1 us or more) once
       ``locked`` is high, and bypassed during the SAR. The whole-circuit
       benches place all four code windows in one hold interval and fail the
       run if the code moved.
     - ``whole`` and ``whole_slow`` (code per window, error on a move);
       ``bias_filter``; ``model`` (output phase at a fixed code over the
       temperature ramp)
   * - R2
     - With one period between the DAC write and the next launch, the replica
       bias cannot settle, so the SAR decides on a stale bias and settling
       overruns 80 cycles at ss.
     - high
     - One measurement per eight periods, with the DAC written at t4 and the
       next launch at t8. Replica bias tau of 1.5 ns or less.
     - ``dac_step`` at ss and ff; ``whole`` at ss (``settle_cycles``)
   * - R3
     - Off units' bottom plates start at 0 V, so the first falling edge sees
       the full unit and the first comparison is wrong.
     - high
     - The logic discards the first decision after reset.
     - logic testbench (``tests/rtl``); ``rtl`` (the model bench's loaded
       first measurement, and an inverted first decision); ``whole`` and
       ``whole_slow`` started from the operating point
   * - R4
     - At ss, 1.62 V and -40 C, Vtn plus abs(Vtp) nearly equals the supply,
       so a four-device stack has a dead band and the lock may need more than
       the DAC's top current.
     - high
     - Low-threshold switching devices where needed, starving devices sized
       for a low saturation voltage, and I_nom set from a survey.
     - ``stage_dc``, ``stage_units``, ``survey``; ``whole`` at ss
       (``lock_margin``)
   * - R5
     - The power budget counted only C V^2 f and missed the crowbar current
       of the slow stage inputs.
     - high
     - Replicas run at one eighth activity, and the main line budget comes
       from simulation with each block on its own supply.
     - ``whole`` at tt (``power_mw`` and its parts)
   * - R6
     - A unit switch of about 1 kOhm delays each unit's charge and bows the
       INL, while a larger switch adds off capacitance and moves the lock
       code.
     - medium
     - Switch R_on C_u of 3 ps or less at ss, and the effective step taken
       from simulation with junction areas.
     - ``stage_units``; ``lin`` at ss (``inl_lsb``)
   * - R7
     - MIM high at 1.98 V and MIM low at 1.62 V may lock outside the DAC or
       with a coarse step. Neither is a signed-off corner.
     - medium
     - I_nom is centred over a survey that includes both combinations.
     - ``survey`` (its recorded table)
   * - R8
     - The starving devices and the shared bias diode make about 0.6 to 1 ps
       of jitter, above the 0.5 ps stretch figure.
     - low
     - None beyond filtering the main bias. The stretch row stays as
       specified and is reported.
     - ``jitter`` (line and bias parts printed apart)
   * - R9
     - Slow-range and linearity runs can exceed the CI time target.
     - medium
     - CPU time of every bench is recorded from the CI run.
     - bench table in the README

Status after the first build
----------------------------

- R1: the main bias filter holds with tau 4.6 us (``bias_filter`` at tt).
  Its hand-over at lock was broken at first and is fixed (see the design
  failures). On the model, the part of the output phase at code 64 that the
  loop's code and dither cause moves 0.113, 0.052 and 0.179 LSB peak to peak
  over the -40 to 105 C ramp at tt, ss and ff (``model``, signoff sim of
  2026-12-21), within the 0.25 LSB aim; the whole phase moves 15 to 25 LSB,
  almost all of it the code-0 delay's drift with temperature, which the
  loop does not hold.
- R2: still open. The replica bias settles with tau 4 to 9 ns, and
  ``dac_step`` reads a residual of 1.8 to 3.2 codes at the first launch
  after a write. Four times the diode current would meet it but does not fit
  the power budget, so the bias needs another structure.
- R4: ``stage_dc`` shows no dead band at ss, but the starving devices'
  saturation voltage at 1.4 I_nom is 155 to 250 mV, above the 150 mV aim.
- R6: the unit switch has R_on C_u of 2.8 ps at ss. D0 came out at 1.4 to
  2.1 periods, longer than planned, and stays inside the 2.5-period budget.
- R7: the survey puts every signed-off corner and both crossed combinations
  inside the DAC.
- R8: the estimate is 4 to 6 ps, far above the stretch figure.
- R9: one ``lin`` sample takes about 20 CPU minutes, so ``lin`` runs under
  ``make lin`` and its rows stay pending. Each whole-circuit run takes about
  30 minutes, and the whole of CI 31 minutes on eight cores.
- S1: the ``fine`` input is built and its current rises with tau 20 to 39 ns.
  In the fast range the decisions after lock are still one-sided, because
  tracking is still climbing from a search result that R2 leaves 3 to 8 codes
  low, so the duty could not be judged yet.

Second round
------------

A second round of cases was worked through the same plan by reading it, with
no simulation. Each case below held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With a filtered main bias, bang-bang tracking between codes N and N+1
       spends 64 periods at each wherever the balance lies, so the main bias
       sits at N + 0.5. When heating carries the balance past N + 1 the pair
       becomes N + 1 and N + 2 and the main line's delay at code 127 moves by
       a whole DAC step, about 3.8 LSB, while the 0.25 LSB wander budget
       holds at a fixed temperature.
     - high
     - After lock the logic drives the last decision as a one-step DAC input
       ``fine``, outside ``dac[5:0]``. The fine current ramps with a time
       constant of a few measurements inside the DAC, so the replicas see a
       smoothed bit stream and the decisions form a first-order sigma-delta
       loop whose duty follows the balance point. The main line's 1 us
       filter averages the same current. The ramp is kept short on purpose.
       A hand analysis of the loop (not simulated) showed that a 1 us filter
       on the replicas puts a second slow integrator ahead of the
       eight-decision tracking, so the code runs away before the filter
       catches up.
     - ``whole`` (``fine_duty`` and ``code_wander``); the model ramp with
       the wander figure is not built yet and is listed as pending
   * - S2
     - Choosing I_nom as small as allowed puts ss near code 59 and leaves a
       MIM-high part at 1.98 V saturated at code 63 with ``locked`` high and
       full scale about 7% long.
     - high
     - I_nom is set from the survey so that both crossed combinations (MIM
       high at 1.98 V, MIM low at 1.62 V) also lock inside the DAC.
     - ``survey`` under ``make own`` (``cross_margin``, a row of this project's own);
       the supply ramp belongs to the model bench, which is pending
   * - S3
     - A whole-circuit run that stops near cycle 90 reports a code wander of
       0 before tracking has had a chance to move at all.
     - medium
     - ``whole`` runs 280 periods, more than three tracking intervals after
       lock, and its script refuses to report ``code_wander`` for a run that
       gives the code fewer than three chances to move.
     - ``whole`` (``code_wander``); ``tests/test_whole.py``

Review of the first build
-------------------------

The first build was simulated at the three corners and its waveforms were
read, and one line at a fixed bias was studied at tt and ff. The plan was
revised, and the revised plan was reviewed once more (W rows). The status
column gives the present state with the run that shows it. The runs are
``signoff sim`` and ``signoff run signoff/mootrim.toml`` of 2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 30

   * - Id
     - Failing case
     - Severity
     - Fix and status
     - Covered by
   * - V1
     - At 500 MHz and code 127 each starved node needs about half a period
       to settle, so the high pulse shrinks from cell to cell and vanishes
       at the lock currents of tt and ff.
     - high
     - Switching PMOS halved, switching devices and unit switch re-sized,
       and a restoring buffer, eight cells and small starving devices tried.
       Still open: ``line_pulse`` loses 8 pulses at tt and 8 at ff at 0.85
       times the lock current, and none at ss, and at 500 MHz the main line
       runs 6.3% (tt) and 3.2% (ss) short of the replicas (``main_step``).
     - ``line_pulse`` at three corners (rows ``pulse_lost``,
       ``pulse_duty``, ``line_d0``, ``line_ramp``, ``line_split``);
       ``whole`` at tt and ff
   * - V2
     - A filter on the main gate line holds charge, so a skew-code step
       moves the main current by 8 to 10% for microseconds.
     - high
     - The main bias block filters the DAC current on a small control node
       (MOS resistor and a 6 by 6 um MIM) ahead of its own diode, so the gate
       lines stay at low impedance. Filter tau 0.2 to 1.07 us
       (``bias_filter``).
     - ``main_step`` at three corners under ``make own`` (row ``main_replica``);
       ``whole_slow``
   * - V3
     - The replica gate lines hold 5 to 6 pF of starving gate, so the
       replica bias settles with tau 4 to 7 ns and the search decides on a
       stale bias.
     - high
     - The replicas share one bias of two blocks in parallel; the copy
       mirror was shortened. Still open: tau is 7.2 to 12 ns
       (``bias_filter``), because every smaller starving device broke D0 or
       the ss lock.
     - ``bias_filter`` (under ``make own``) and ``dac_step`` at three corners
       (rows ``replica_tau``, ``replica_residual``)
   * - V4
     - The settling figures did not show settling: a code still walking up
       read 182.6 cycles.
     - high
     - ``settle_cycles`` is printed only with eight decisions after the
       last move, ``fine0`` taking both values and the count turning back
       over the last eight, and the main line's code-127 delay within 0.3%
       of the end of the run.
     - ``tests/test_whole.py``; ``whole``, ``whole_slow``
   * - V5
     - The survey reported a current that it never simulated.
     - medium
     - The survey reports only simulated currents and fails when full scale
       misses 2 ns by more than 0.3%.
     - ``survey``; ``tests/test_survey.py``
   * - V6
     - ``lin`` took 20 CPU minutes a sample and ran outside CI, so
       ``dnl_fast`` and ``inl_fast`` were judged by nothing.
     - medium
     - ``lin`` measures the carry classes, codes 0 and 127 and eight spaced
       codes in 3 to 4.5 CPU minutes a sample and runs in CI with 10 seeds
       at three corners; the 128-code sweep runs under ``make lin``. At tt
       the carry method is 0.05 LSB from the sweep in DNL and 0.01 LSB in
       INL. Still open: DNL 1.28 LSB at ff and INL about 2 LSB at tt and ff.
     - ``lin`` in CI (rows ``dnl_fast``, ``inl_fast``, ``lin_weights``);
       ``lin_sweep`` at tt
   * - V7
     - The power figure left out the logic's output cells.
     - medium
     - ``power_logic_mw`` is measured and added.
     - ``whole`` at tt (row ``bias_power`` and ``power``)
   * - V8
     - The main line's own DAC output and diode differ from the replicas'.
     - medium
     - The replicas share one bias. ``bias_match`` measures the main line
       against the replicas with 10 seeds: sigma 2.9 to 5.2%, against the
       plan's estimate of 1.6%. Still open; a trim is planned beyond the
       specification.
     - ``bias_match`` under ``make own`` (stretch row ``main_match``)
   * - V9
     - The lock point could not be told apart from the main line's error.
     - medium
     - ``whole`` and ``whole_slow`` print ``replica_span_pct``, the
       replicas' long minus short in percent of the period, over the
       measurements after the last move.
     - ``whole``, ``whole_slow``; ``arbiter`` under ``make own`` with 10 seeds (row
       ``arbiter_offset``: 10.25 ps at ss, 4.87 ps at tt, 3.74 ps at ff in
       the worst sample after its input stage was enlarged; the launch's own
       mismatch, 11.2 ps at tt in ``launch``, is listed apart)
   * - V10
     - One word, "lost", stood for five different clock-path failures.
     - low
     - Each failure prints its own reason. ``arbiter`` presets no figure,
       and prints a reason and no figure when its bracket check fails.
     - ``tests/test_whole.py``; ``whole``; ``arbiter``
   * - V11
     - Bias noise from 10 kHz made most of the jitter estimate, though a
       lane's clock recovery tracks it below about 1 MHz.
     - low
     - ``jitter`` integrates 1 MHz to 250 MHz and prints the wander apart.
       Its line part (1.32 ps at tt) agrees within 20% with a hand estimate
       from the starving devices' white noise (1.09 ps), after its probe
       gates were taken off the shared gate lines.
     - ``jitter`` in CI; the hand estimate in the datasheet
   * - V12
     - Figures with no run, contradictions, and "covered by" runs never
       made.
     - low
     - The README's results and the datasheet's tables name their runs,
       and this table names only runs that were made. The lock plot of
       ``doc/plots.py`` is committed and names its runs.
     - reading the README, datasheet and this table
   * - V13
     - Slow-range settling was read where ``locked`` rose, but at tt and ff
       full scale leaves its 2% band after cycle 80, until ``track`` rises.
     - high
     - Open; the README and datasheet say it fails.
     - nothing yet (pending ``settle_slow``)
   * - W1
     - With a 0.6 mW bias the replica tau stays at 2.8 to 6.8 ns.
     - high
     - Bias budget 1.5 mW (1.16 mW at tt, ``bias_filter``). The higher
       saturation voltage of the plan left the starving PMOS and its mirror
       without headroom at ss, so tau is still open (V3).
     - ``bias_filter``; ``whole`` at tt (row ``bias_power``)
   * - W2
     - A main filter engaged at ``locked`` starts half a step from the
       dither's mean.
     - high
     - The filter stays bypassed until ``track``, which rises at the first
       reversal of the decisions after lock; its node is held on the diode
       until then. The bypass first left a 15 mV kick on the control node at
       ff (7.1% of code-127 delay in ``whole_slow``); half-width dummies
       bring it to about 1 mV at every corner (``handover``), and
       ``whole_slow`` at ff then drifted by -1.2%, from a one-code move of
       the loop after the first window.
     - logic testbench; ``handover`` at three corners; ``whole``,
       ``whole_slow`` (``code127_drift_pct``)
   * - W3
     - Units do not add where R_on C_u or the node's slope depends on the
       code, and bit weights from the carries do not show it.
     - high
     - R_on C_u is 2.98 ps at ss. ``lin`` checks the weights against eight
       spaced codes. They miss by 3.9 to 5.5 LSB, and a run with ideal
       unit switches still missed by 3.8 LSB at tt, so the node's slope and
       not the switch is the suspect. Still open.
     - ``lin`` at three corners (row ``lin_weights``); ``stage_units``
   * - W4
     - Separate replica diodes give 5 to 7% sigma of full scale.
     - high
     - The two replicas share one DAC output and one diode. With 10 seeds
       the replicas' error from unequal long and short lines has a sigma of
       0.51 to 1.00%, and the main line against the replicas 2.9 to 5.2%.
     - ``bias_match`` under ``make own`` (stretch rows ``main_match`` and
       ``replica_match``)
   * - W5
     - A one-step dither leaves the mean current half a step off the
       balance.
     - medium
     - A 4-bit sub-step of 1/8 LSB, counted up and down, spans two codes; a
       move jumps it by eight, so the current is continuous and every
       balance is dithered on without a move. The first 3-bit count had a
       limit cycle at the carry (see the design failures).
     - logic testbench (closed-loop balances at every sub-step);
       ``dac_dnl``, ``dac_settle``; ``whole``
