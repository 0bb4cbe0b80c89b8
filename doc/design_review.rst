Design review table
===================

Each row is one finding of the plan's design review, with the check that
covers it in this repository. A finding whose check does not exist yet says
so, and names the step of the plan that adds it. Findings R1 to R8 of the
first round are not entered here yet; the Sendel tables step enters them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 26 34

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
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
     - Partly. The resized ring puts 92 um2 of PMOS starving gate on vbp
       (374 um2 before) and 48 um2 of NMOS starving gate on vbn. No check of
       the charging time exists yet: the bias and trim step draws the bias
       generator with its start-up path, and the injection and tracking
       loop step's ``lock_cycles`` row, run from a cold enable with the bias
       fully off, covers it.
