Design review table
===================

Each row of the first table is one finding of the plan's design review, with
the check that covers it in this repository. R1 to R8 come from the review's
first round, and R9 to R13 from its second round, which checked the budgets
after the first extracted ring. A finding whose check does not exist yet says
so, and names the step of the plan that adds it. A row of the specification
stays open on ``signoff/pending`` until the part that it judges is built, and
such a row is not counted as coverage. The second table holds three cases
that a second review found by reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 34

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - In lock, cells 1 to 7 keep their free-running delay, so cell 0's
       interval takes the whole period error and is about 1 + 7e steps for a
       free-running error e. A 3-bit trim over 2.0:1 has steps of 10.4%, so e
       reaches 5.1% and the edge DNL 0.36 against 0.15 at most corners. An
       injector in parallel with cell 0's driver also added its own drive
       there (DNL 0.22 to 0.37 at zero detuning in a prototype).
     - A frequency-tracking loop on the starving current nulls e, and the
       3-bit trim only sets the coarse range. The DNL budget keeps 0.03 for
       7e, with e below 0.4%. The injector drives cell 0 through an
       auxiliary stage that every cell has, and the common-mode robustness
       of the cell is judged under injection.
     - The multiplier schematic holds the tracking loop (multiplier notes,
       sections Injection and Tracking loop). Cell 0 is the ring's own delay
       cell, and inside a window around cell 7's rise a crossbar feeds its
       inputs from the replica instead of from cell 7, while a mirror dummy
       takes cell 7's outputs, so no drive is added at cell 0. The
       crossbar's gates load cell 7 and put a gate's RC in series with cell
       0's inputs, so every other link of the ring carries the same closed
       and open transmission gates (``xschem/link.sch``; multiplier notes,
       Injection, Links), and in lock at tt no interval is more than 0.024
       of a step from the mean with no mismatch (0.100 before the links).
       The lock bench (``benches/lock.sp``)
       prints the edge DNL at the 35 corners on the schematic, and the
       stretch rows ``lock_open_dnl``, ``lock_open_trim_error`` and
       ``lock_open_code_error`` run it at tt with the loop held at the middle
       of its fine range by a bench conductance; the last is the chosen
       code's error measured on that code. ``tests/signoff_lock.test``
       compares that open-loop DNL with 15e, the share of cell 0 when only
       the rising half is injected (7e applies where both halves are), and
       with the closed-loop DNL.
       ``edge_dnl`` stays open on ``signoff/pending`` until the block is
       laid out and meets it (reports/lock.md names the corners that miss).
   * - R2
     - high
     - With the plan's 2% delay sigma per cell, cell 0's interval collects
       the errors of the other cells and has a sigma of 5.3% of a step. The
       worst of 40 samples gave a spur near -18 dBc, which failed the -20 dBc
       row in most seed sets. Switches of 0.42/0.15 gave 5 to 6% delay sigma
       on slow ramps in a tt_mm run.
     - The tracking loop removes the build-up in cell 0. Switches and
       starving devices are sized for matching, with their capacitance in
       the current budget. The target is 1.2% per interval (first 0.7%,
       corrected in R9). Sendel reports the predicted spread of the switches
       and of the locked ring.
     - Partly. ``sendel size`` sizes the switches and starving devices of
       the delay cell for 1.2% per interval and reports the spread of one
       interval and of the locked ring with and without the tracking loop
       (Sendel sizing notes). The 40-sample Monte Carlo of the extracted
       ring (stretch row ``ring_interval_dnl_mismatch`` and
       ``benches/interval_study.tcl``) gives 1.29% per interval against
       Sendel's 1.20% (``reports/prediction.md``), so the sized ring misses
       the target by about 7% and the spread model is optimistic by about
       as much. The rows ``edge_dnl_mismatch`` and
       ``reference_spur_mismatch`` (40 samples at tt) are in the
       specification and stay open until the block meets them (multiplier
       notes, Results). ``make mc`` (500 samples) does not exist yet and
       needs the mismatch bench.
   * - R3
     - high
     - A single-ended gate on a slow starved ramp switches at its own
       threshold, which sat 140 mV low at sf, -40 C and 152 mV high at fs,
       125 C, 1.71 V. On a 0.57 V/ns ramp the intervals then alternate by
       2 dV / slope, a DNL of 0.34 at fs from the combiner alone.
     - Each phase pair is squared by a regenerative differential-to-CMOS
       stage that switches at the crossing of true and complement. The eight
       stages carry equal loads and feed a balanced combiner.
     - No check exists yet. The row ``edge_dnl`` runs at the twelve sf and
       fs corners of the specification and stays open until the block is
       built. The combiner bench, driven by ideal phases over the corners,
       comes with the combiner step.
   * - R4
     - high
     - At tt with the reference at 39.77 MHz and a lock range of +/-0.97%,
       the ring slips once every 411 cycles (2400 ppm mean error). It still
       stays within 0.1% for about 260 cycles, so a 57-cycle run passes. The
       lock time also grows without bound as the enable phase nears the
       unstable point.
     - A phase drift row (at most 10 ps over reference cycles 41 to 56) was
       added at every corner and at both ends of the lock range, and the lock
       time is judged at eight enable phases at tt.
     - The lock bench prints ``phase_drift_ps`` on the ring's 16 phases,
       taken on the same edges of cycles 41 and 56 so that an edge sitting on
       a reference edge cannot switch cycles, and ``lock_cycles`` from the
       first cycle after which every cycle spans 16 edges within 0.1%.
       ``tests/lock_measure.test`` runs the arithmetic of
       ``benches/lock.tcl`` on synthetic edge lists, among them a ring 600
       ppm fast that stays within 0.1% in every cycle but reads 229 ps of
       drift, cases just past each limit, and garbled inputs that must
       fail. The rows ``phase_drift``, ``lock_range_drift`` and
       ``lock_cycles_enable_phase`` run in CI on the schematic and stay open
       on ``signoff/pending`` until they are met after layout.
   * - R5
     - high
     - The ring alone spread 1.86:1 over the corners, which left 1.075 for
       the bias inside a 2.0:1 trim. A current set by an xhigh_po resistor
       moves 1.35:1 between resistor corners (1.83:1 for a constant-gm
       reference), and neither CI nor Sendel saw resistor corners.
     - Sendel sizes the coarse ratio from the product of the ring and bias
       spreads (at least 2.6:1 for a resistor-set bias), with steps of equal
       ratio. The four passive crossings (ss at -40 C and ff at 125 C, both
       at 1.71 V, passives high and low) were added to the corners. The lock
       bench prints the free-running error of the chosen code.
     - Partly. The four crossing corners are in
       ``signoff/multiplier.limits.toml``, and ``ring_starts`` and
       ``ring_interval_dnl`` run the extracted ring at them in CI. The
       multiplier's schematic holds its own bias generator, whose current is
       the VGS of an NMOS over a high_po resistor, and a 3-bit trim whose bits
       multiply the current, so the steps have equal ratios by construction
       (multiplier notes). ``sendel size`` sets the range from the ring's
       spread of frequency at a fixed current over the tables times the
       plan's bias spread, never below 2.6:1, and sizes the trim mirror for
       it. The trim sweep (``benches/trim_sweep.sp``, stretch rows
       ``trim_frequency`` and ``trim_current`` at tt in CI) and the coverage
       study at all 35 corners (``make trim-study``, ``reports/trim.md``)
       show a code within the planned fine range of +/-10% at every corner,
       the crossings among them. The lock bench's printout of the
       free-running error comes with the injection and tracking loop step.
   * - R6
     - high
     - The wide lock-range stretch row alone ran 62 times and the fault
       entries reran whole rows, so CI held about 136 runs besides the faults,
       against 73 in the budget. A 57-cycle run on three times the
       prototype's devices costs nearer 35 to 40 s than 25 s, which put CI
       past 60 minutes on two cores.
     - The coarse code comes from one short free-running run. The mismatch
       rows use a shorter steady-state bench, the fixed-trim row a short
       fixed-code run, and the fault entries target the two-run duty rows.
       The CI budget table counts every row.
     - Partly. ``reports/ci_budget.md`` holds the measured stage times of
       this landing and the timed 57-cycle run of the extracted ring (``make
       time-ring``). The lock, mismatch and fixed-trim benches are not
       written yet. The injection and tracking loop step writes the lock and
       mismatch benches and must time them there. The planted fault on the
       duty rows stays open on ``signoff/pending`` until the part that it
       tests is built.
   * - R7
     - medium
     - When both reference edges are injected, each pins one half period, so
       a 51/49 reference moves edges 8 to 15 by 254 ps (DNL 0.16, spur
       -15.7 dBc). Reference oscillators are commonly specified at 45 to 55%,
       and the bench had used an ideal 50%.
     - The injector takes its timing from the rising edge of ``ref`` only,
       and the ring retimes the second half period. The duty range of 45 to
       55% is part of the specification.
     - Only the rise of ``ref`` reaches the ring. The crossbar takes the
       replica's outputs into cell 0 inside a window of a quarter period
       either side of cell 7's rise, so the replica's fall, which follows the
       fall of ``ref``, lands outside it and the ring times the second half
       period itself. The rows ``edge_dnl_duty`` and ``reference_spur_duty``
       (45% and 55% at tt) run the lock bench in CI; the DNL of each is in
       reports/lock.md. The spur figure is not printed until the combiner
       step, so ``reference_spur_duty`` stays open.
   * - R8
     - medium
     - The current budget left out the complements in the XOR tree, the
       crowbar current of gates on 3 ns ramps, the output taper and the
       larger matched switches. With them the estimate came to about 130 uA
       at tt, inside the 150 uA row but well past the 80 uA stretch row.
     - The budget was redone with those terms, and each part's current is
       measured on its first schematic. The 80 uA stretch row is expected
       out of reach. If three recorded attempts confirm that, it stays listed
       as unmet with its best figure.
     - Partly. The ring's share is checked by ``ring_current_budget`` (at
       most 42 uA at tt). The row ``supply_current`` (at most 150 uA at tt)
       is in the specification and stays open until the block is built. The
       multiplier notes give the current of the ring and of each branch of
       the bias on the first schematic of the block, against their budget
       lines. The per-part table ``reports/current_budget.md`` does not
       exist yet and comes with the combiner step.
   * - R9
     - high
     - The first extracted ring drew 84.8 uA at 36.7 MHz with about 61 fF on
       each phase node, 30 fF of it wiring, and took 13487 um2 of the
       20000 um2 area row. Its switches were sized for 0.7% delay sigma per
       interval, a target taken from a spur model without the tracking loop.
     - The matching target is 1.2% per interval. The delay cell was resized
       for it at a smaller node capacitance, and laid out densely: series
       devices share one strip of diffusion, the rows share tap rows, and
       the cells stand interleaved so that every link spans one cell.
     - The binding rows ``ring_current_budget`` (at most 42 uA at tt),
       ``phase_node_wiring`` (at most 8 fF) and ``ring_area`` (at most
       5000 um2) in ``signoff/multiplier.toml``. The 40-sample Monte Carlo
       of the extracted ring (stretch row ``ring_interval_dnl_mismatch`` and
       ``benches/interval_study.tcl``) gives the sigma per interval that the
       delay cell notes compare with the hand calculation.
   * - R10
     - high
     - 47 lock runs, 70 fixed-trim runs and 40 mismatch runs at about 90 s
       each for two to three times the ring's devices come to about 234 CPU
       minutes, 130 minutes on two cores, past the 120-minute stop.
     - A lock run may cost at most 35 s of CPU for the 60-minute target and
       never more than 60 s in CI. The levers are fewer devices, ngspice's
       KLU solver, the largest time step that a run four times finer
       confirms, and a mismatch run that starts from a pre-charged loop
       capacitor. No row or corner is dropped.
     - ``reports/ci_budget.md`` holds the stage times of this landing and the
       57-reference-cycle timing of the new extracted ring (``make
       time-ring``). The KLU comparison and the time step check of the ring
       bench are in the delay cell notes. The lock bench does not exist yet;
       the injection and tracking loop step writes it and must time it
       against these lines.
   * - R11
     - high
     - Diode branches at the ring's one-to-one ratio draw 16 to 19 uA each.
       Scaled to 3.5 uA they charge 2 to 3 pF of starving gate on vbp so
       slowly that the ring reaches its current near reference cycle 48
       after a cold enable.
     - A budget line of 8 uA for the bias branches, smaller starving
       devices, and a start-up boost on vbp and vbn for the first cycles
       after enable only.
     - Partly. The resized ring puts 352 um2 of PMOS starving gate on vbp
       (374 um2 before) and 58 um2 of NMOS starving gate on vbn (Sendel
       sizing notes). The bias generator's branches run at a quarter of the
       starving current (6.3 uA for the bias at tt), and a boost window
       switches seven more copies of the vbp branch in after enable.
       ``tests/bias_start.test`` starts the bias at all 35 corners from
       enable and from a supply ramp, and the gate voltages settle within
       1% in 0.24 to 0.91 us. The ``lock_cycles`` row, run from a cold
       enable with the bias fully off, comes with the injection and
       tracking loop step.
   * - R12
     - medium
     - About 3 fF on each XOR and squared output and 10 fF on the output
       route add about 19 uA outside the ring, 169 uA in all. The budget had
       no margin, although the 150 uA row is judged after extraction.
     - The budget gained a 10 uA line for wiring outside the ring and keeps
       8 uA of margin (142 uA in all). Each part is measured again after
       layout, and the combiner is chosen with its wiring estimated.
     - No check exists yet. ``reports/current_budget.md`` and the project
       row ``combiner_current`` come with the combiner step. The row
       ``supply_current`` is judged on the extracted block and stays open
       until the block is built.
   * - R13
     - medium
     - If the rise and fall delays of the squaring path differ by the whole
       0.03 DNL share (48 ps), edges 0 to 7 move against edges 8 to 15. That
       alone gives -30.4 dBc on every sample, and -21.4 dBc at the worst of
       500 runs with 1.2% of mismatch.
     - The asymmetry is held to 24 ps at every corner (-23.0 dBc at the
       worst of 500), or cancelled by starting every output edge from a
       rising edge of a squared signal.
     - No check exists yet. The combiner bench's asymmetry figure comes with
       the combiner step. The rows ``reference_spur`` and
       ``reference_spur_mismatch`` are in the specification and stay open
       until the block is built.

Second review of the plan
-------------------------

A second review read the plan without running anything and worked the three
cases below. They are not rated for severity. Each row gives what the
design or the plan does about the case, and the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 34

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - not rated
     - In the plan, ``enable`` low forced cell 0 and turned the bias off, so
       cells 1 to 7 sat inside the starved rails with only leakage to drive
       them. If ``enable`` falls with the edge between cells 3 and 4, those
       cells freeze and forcing cell 0 adds two edges, so the ring restarts
       with three. After a long off time, leakage can also bring both halves
       of a cell to one level, which starts the latched state.
     - None needed here. Every delay cell has a clamp on each output
       (``Mclamp_p`` and ``Mclamp_n`` in ``xschem/delay_cell.sch``), and
       every cell in ``xschem/ring.sch`` takes ``enable`` and ``enable_b``.
       With ``enable`` low every cell holds outp low and outn high. The
       twisted links make that state consistent everywhere except at cell 0,
       so one edge leaves cell 0 (delay cell notes, sections Circuit and Ring
       and enable).
     - ``ring_starts`` (all 35 corners, extracted) starts the ring from the
       clamped state. ``ring_restarts`` (``benches/ring_restart.sp``, tt)
       stops the extracted ring at four phases of its period (0, 0.25, 0.5
       and 0.75), holds ``enable`` low with the bias pulled off for 40 ns and
       enables it again. Both rows are in ``signoff/multiplier.toml`` and
       pass. The bench holds the ring off for 40 ns only. A longer off time
       cannot change the clamped outputs, because the clamps are driven
       devices on the rails and do not rely on leakage.
   * - S2
     - not rated
     - The plan holds the tracking loop while ``inject`` is low, so the loop
       capacitor keeps its last voltage. A recalibration after a temperature
       change then reads the frequency with the old fine correction still
       applied. With the fine bias at +7%, for example, the ring reads -6%
       and the present code is kept, although its true error is about -13%.
       The loop then saturates and the edge DNL goes far past 0.15. The lock
       bench calibrates only before its first lock, so no row sees this.
     - With ``inject`` low the fine-bias node is driven to a defined
       mid-range level instead of being held. This is the rule for the
       injection and tracking loop step, and its lock bench adds a
       recalibration after a lock near the end of the fine range.
     - No check exists yet. The tracking loop and the lock bench are not
       built. The injection and tracking loop step builds them and adds the
       recalibration run.
   * - S3
     - not rated
     - The planned lock deck first runs the ring free (``enable`` high, bias
       on) and counts lock cycles later in the same transient. The bias then
       starts from its operating point and the loop capacitor from its
       free-running voltage. In use the block can be off for milliseconds,
       so the bias starts from off and the capacitor may have leaked to a
       rail. That roughly doubles the error that the loop must remove within
       40 cycles (1.016 us), and the row passes on a warm restart.
     - Lock is measured in a run that starts with ``enable`` low, the bias
       fully off and the loop capacitor at each level that long leakage
       allows. The coarse code comes from a separate free-running run. This
       is the same rule as the cold-enable lock of R11.
     - No check exists yet. The row ``lock_cycles`` is in the specification
       and stays open until the injection and tracking loop step writes the
       lock bench with these runs. The extra runs must be counted in
       ``reports/ci_budget.md`` (R10).
