.. ----------------------------------------------------------------------------
.. design_review.rst    design review findings and what covers them
.. ----------------------------------------------------------------------------

=====================
fanos design review
=====================

1. Scope
========

The plan of fanos was reviewed before design work by three reviewers, each
hunting one kind of failure: ordinary operation, limits and errors, and
budgets. A second review of the plan later added three cases, and the
findings after the first build added rows R15 to R26. Building the first
cells found further faults in the plan, which are listed here beside the
reviewers' findings, and the repairs after the ring answer rows R28, R30,
R32 to R34, R36 and R37. Each row names the test or run that covers the finding,
or the row of signoff/pending that says it is not built yet.

2. First review
===============

The table below gives one row per finding of the first review, in the
project's own terms.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding and fix
     - Covered by
   * - R1
     - A 0.5 ps maximum step over windows of up to 80 ns made the planned
       budgets three to seven times too low. Each transient now takes its
       stop time and maximum step from its own index point, the sigma index
       is 4 x 4, and the CI sample is measured on two cores and shrunk with
       a record.
     - tests/test_transient.py (plan, step rule); the CI time in the
       README, measured with taskset on two cores. The shrunk sample that
       read 13 points from the study is gone since the step repair (R30).
   * - R2
     - The setup grid of the variable-frequency paper spans tens of
       picoseconds while kit setups span nanoseconds, and no nominal value
       existed to centre it on. Bisection from a -3 to +3 ns bracket comes
       first.
     - Not built yet: setup:bisection and setup:grid in signoff/pending.
   * - R3
     - RTN only raises the threshold, so the delay shift has a mean, which
       a sigma-only library misses. The moment form of LVF is written
       beside ocv_sigma.
     - sta/lvf_load.tcl, run by tests/test_liberty.py and .ci/run, checks
       both POCV modes of OpenSTA 3.1.0 at one grid point.
   * - R4
     - ngspice ends an aborted transient with a consistent but short raw
       file. A run must reach its stop time, the abort messages fail it, and
       one retry at half the step is recorded.
     - tests/test_spice.py, with a deck that aborts on "Timestep too small".
   * - R5
     - The sigma of either method is blind to the sign of the shift. The
       mean delay shift of the method's shifts is held to delvto on the
       kit's inner devices, 5% of the shift or 0.1 ps.
     - tests/test_netlist.py (mean delay shift against run-time copies of
       the kit subcircuits); fault shift_sign in signoff/fanos.toml.
   * - R6
     - The allowed crossing error exceeded the finite-difference signal.
       Every variant of a sensitivity deck is an instance of one deck on
       one time grid, and k is compared at h and 2h.
     - tests/test_sens.py; the curvature lines of the fanos sens report;
       the step-halving test in tests/test_transient.py, whose 0.02 ps
       bound is missed (check:step_halving).
   * - R7
     - Widths read as SI values under the models' scale option would make
       sigma vanish. Widths are scaled by the option read from the models.
     - tests/test_netlist.py pins W = 0.42e-6 m on dlxtn_1;
       tests/test_rtn.py pins s = 0.509.
   * - R8
     - Headers copied from the 100 C file carried its temperature into the
       125 C and 150 C libraries. Only the listed keys are read, from both
       ss 1.60 V files, and the operating conditions come from the corner.
     - tests/test_corners.py.
   * - R9
     - A resumed Monte Carlo run skipped or repeated samples, and a kill
       could leave half a line. Each sample is one file written atomically
       and a resume runs exactly the missing indices.
     - tests/test_mc.py, with a killed run resumed on 1 and on 8 workers.
   * - R10
     - XSPICE d_tff keeps 1 ns default delays. Every delay and ramp of the
       element and its bridges is 1 ps, the bridges switch at VDD/2, and
       the element's measured delay must stay under 5 ps or the ring run
       fails. The flip-flop's pair is held to its own clock-to-Q rise plus
       fall in the opened loop, which uses no toggle element.
     - tests/test_ring.py (an element of 10 ps fails the run, 4.99 and
       5.01 ps either side of the limit, the dfrtp_1 loop of 11 stages);
       the fanos ro reports of the flip-flops.
   * - R11
     - The kit-table median never judged freshly built output. CI rebuilds
       cold40 and [[rebuilt]] ties the committed cold40 library to it.
     - signoff run in .ci/run, [[rebuilt]] entries of signoff/fanos.toml.
   * - R12
     - Monte Carlo setup searches were budgeted far too low.
     - Not built yet: setup:bisection in signoff/pending.
   * - R13
     - One counter count is a period in CV periods. The counter window is
       chosen for at least 220 counts and its quantisation is printed
       beside the frequency from interpolated periods.
     - tests/test_ring.py (a count either side of each window edge, the
       ideal ring's counter against its period); the fanos ro report.
       Equation 3 takes interpolated periods only, tests/test_ring_sigma.py.
   * - R14
     - A deck keeping every vector grows past a gigabyte. Decks save only
       the measured vectors and destroy each result after writing it.
     - src/fanos/decks/arcs.sp. Every deck now includes a model file
       generated for its cell, holding only the device subcircuits and
       size bins that the cell reaches, which brings a 19-instance
       sensitivity deck of dlxtn_1 from 292 MB to 59 MB at the reference
       point and from 376 MB to 124 MB at its costliest point (the
       deck-cost bench at commit 1a6aa66, tests/test_models.py).

3. Second review
================

The second review read the plan and the specification; its cases are
listed below with how this issue resolved them.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Case
     - Resolution
   * - C1
     - The clock-to-Q push-out rule cannot define setup against a latch's
       closing edge, a clock gate's disable or a flip-flop's removal, where
       the output must not move.
     - Not built yet: setup:criterion in signoff/pending. Each constraint
       will carry its own criterion, D-to-Q push-out against the closing
       edge or a peak-voltage limit where the output must stay low, used
       alike by both sigma methods.
   * - C2
     - A resumed Monte Carlo run reused samples of another seed or an older
       model.
     - Fixed. Every stored sample, sensitivity point and nominal point
       carries a key of its seed, shift model, netlist, device model files,
       cell description, thresholds and rendered deck; a point whose key
       differs is run again. tests/test_mc.py.
   * - C3
     - Setup tables carried sigma but not the mean shift.
     - Not built yet: setup:mean_shift in signoff/pending.

4. Findings after the first build
=================================

Building the first cells, an independent rerun of their study and one
review of the changed plan found the faults below. The plan was fixed as
each row states, and the row names what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding and fix
     - Covered by
   * - R15
     - The series source missed delvto on the inner device by 1.3 to 3.0%
       in drain current, because the cards use mobmod = 0, whose mobility
       term grows with (Vgsteff + 2 Vth)/toxe, so delvto also raises the
       field the mobility sees. The series source is the only shift, and
       its proof against delvto runs on cards whose ua, ub and uc terms
       are zeroed by altermod in both routes.
     - tests/test_netlist.py (drain currents of both routes on zeroed
       cards, four devices, three biases, with the real-card difference
       printed; mean delay shift of dlxtn_1 against delvto on the inner
       devices); reports/shift_source.txt; fault shift_sign.
   * - R16
     - The push-out rule has no output edge for a latch's closing edge, a
       clock gate's disable, removal, or edfxtp_1 DE falling. Each
       constraint arc takes its own criterion, named in the cell's
       description: push-out of the output edge by 10% where the result is
       an edge, and a glitch peak under 10% of VDD where the output must
       stay.
     - tests/test_search.py (push-out and glitch cases on made-up
       waveforms and on an ngspice deck of ideal delay lines);
       tests/test_constraints.py (the criteria just inside and past their
       limits, a garbled criterion name refused, and a second simulation
       on both sides of each boundary of dlxtn_1, with the other edge of
       the same transient on either side of its own); the constraint items
       of signoff's arcs check. dlxtn_1 setup (D-to-Q push-out) and hold
       (glitch), and dfrtp_1 setup, hold and recovery (clock-to-Q
       push-out) and removal (glitch), are built and written at cold40 and
       hot125. The other four cells' constraint arcs are not described yet
       (their cell rows in signoff/pending).
   * - R17
     - Constraint tables carried sigma without the mean shift.
     - Not built yet: setup:mean_shift in signoff/pending.
   * - R18
     - Sigma interpolated from the 4 x 4 sigma index missed sigma computed
       between its points by 10.4% (dlxtn_1 D to Q rise) and 18.4% (inv_1
       fall). Each cell's sigma index gains points where an unseen point
       misses, and the check runs at two unseen points at least, one in the
       last interval of both axes.
     - tests/test_cells.py (sigma index, unseen points and grown positions
       of a cell description, the index grown by cells.grow);
       tests/test_sens.py (the interpolation on a grown index with
       fractional positions, the earlier figures of an added position, the
       growth only where a configured unseen point misses); the
       interpolation, worst-error and earlier-figure lines of the fanos sens
       reports in reports/hot125, where every unseen point of the grown
       indexes of dlxtn_1 and inv_1 holds; the LVF tables of lib/hot125.
   * - R19
     - A failed point's deck was overwritten by the worker's next task. A
       failed point's decks and logs move to a numbered folder of their
       own, which the message names.
     - tests/test_jobs.py, with an aborting deck followed by a good one on
       the same worker.
   * - R20
     - A glitch peak is a step, so an implicit setup sensitivity divided
       by its slope comes out too small. Glitch boundaries take one search
       a shifted transistor, in a -5 to +5 ps bracket about the nominal
       boundary.
     - tests/test_constraint_sens.py (the implicit form refuses a glitch
       boundary; glitch k from one search a transistor about the nominal
       result; the implicit form by hand and against a full search on the
       shifted netlist of dlxtn_1, whose rise edge misses as
       check:setup_k:sky130_fd_sc_hd__dlxtn_1:D_setup:rise in
       signoff/pending); reports/setup_k_shift.txt. No study has run
       either form over the constraint index yet (setup:mean_shift).
   * - R21
     - edfxtp_1 DE falling with D unequal to Q has no passing side under a
       push-out rule. It takes the glitch-peak criterion.
     - tests/test_search.py (the glitch criterion on both rails). The
       edfxtp_1 description holds no constraint arc yet
       (cell:sky130_fd_sc_hd__edfxtp_1 in signoff/pending).
   * - R22
     - Kit constraint values reach 4.39 ns, beyond a -3 to +3 ns bracket.
       The bracket doubles at most three times.
     - tests/test_search.py (a bracket that needs one doubling to reach
       4.39 ns, one that finds no edge after three, one that does not close
       in its round limit); the study of dfrtp_1 at cold40, whose removal
       needed one doubling at (2.5, 5 ns) and (5, 5 ns), where it lies at
       3551 and 4010 ps (reports/constraints.txt).
   * - R23
     - Constraint searches at two corners would push CI past its limit. In
       CI each search starts from -50 to +50 ps about the committed value,
       must hold a pass/fail edge and closes in 3 rounds, to 0.195 ps, and
       each transient places the rising and the falling edge at offsets of
       their own, so a round is one deck of 7. The whole-bracket search
       runs in the study (fanos lib --prove), and its results are
       committed under reports/data/constraints.
     - tests/test_constraints.py (three rounds close, a committed value
       more than 50 ps off fails, a missing or garbled committed file
       fails); the CI budget table in the README.
   * - R24
     - Clock-gate hold read as a full pulse accepts a late GCLK edge. That
       case takes CLK-to-GCLK push-out.
     - tests/test_search.py (push-out timed from the related edge). The
       dlclkp_2 description holds no constraint arc yet
       (cell:sky130_fd_sc_hd__dlclkp_2 in signoff/pending).
   * - R25
     - At ngspice's default reltol the Newton tolerance, not the step, set
       the step-halving error. Every deck sets reltol = 1e-4.
     - src/fanos/decks/*.sp; the step-halving tests in
       tests/test_transient.py, whose moves shrink fourfold with each
       halving. The 0.02 ps bound is still missed (check:step_halving, B4).
   * - R26
     - A ring stage driven by one edge from rest is not the stage in a
       running ring. The direct reference is driven by a pulse train at the
       ring's own period and high time.
     - tests/test_ring.py (a ring of five stages with dlxtn_1 against its
       chains); fanos ro for dlxtn_1; fault ring_full_period in
       signoff/fanos.toml.

5. Findings while building
==========================

The first cells showed the faults below in the plan or in the tools. Each
is measured, and the row says what now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding
     - Covered by
   * - B1
     - A series gate source was first held to delvto on the kit's real
       cards and missed by up to 3% in drain current at 30 mV, so for one
       landing both methods applied delvto to the inner device instead.
       The difference is the field term of the cards' mobility model, not
       the source (R15), and the series source is again the only shift.
     - See R15.
   * - B2
     - OpenSTA 3.1.0 uses ocv_std_dev in normal mode whenever both forms
       are present, and adds a skewness term in skew_normal mode. It finds
       an ocv group's template only among the lu_table_templates.
     - sta/lvf_load.tcl expects the skewness term; the writer gives each
       sigma template under both group names; tests/test_liberty.py.
   * - B3
     - ngspice runs its BSIM4 devices on two threads unless the deck sets
       num_threads, whatever OMP_NUM_THREADS says.
     - Every deck sets num_threads to 1 before its analysis.
   * - B4
     - The step rule of one twentieth of the fastest edge leaves about
       0.1 ps of integration error, beyond the 0.02 ps bound at
       sensitivity points. At reltol 1e-4 each halving cuts the move by
       four, as a second-order method should. On the output-edge step with
       trtol 0.5 the move at the hot125 reference point of dlxtn_1 is
       0.075 ps, and it still shrinks fourfold a halving.
     - tests/test_transient.py, a listed miss (check:step_halving); the
       delay column of each point's step in the fanos sens reports.
       Sensitivities difference instances of one deck on one grid, and
       every point's sigma and mean shift are held to 1% or 0.01 ps by
       their own halving (R28).
   * - B5
     - The ss models' special_nfet_01v8 sets no delvto on its inner device.
     - The run-time copy adds one; tests/test_netlist.py.
   * - B6
     - A maximum step taken from the output edges alone at ngspice's
       default trtol cut the sensitivity deck of dlxtn_1 at point (1,7)
       from about 1250 to 19 core-seconds, but halving it moved nominal
       delays by up to 4.9 ps, because the fast internal edges after a
       10 ps input need fine steps that nothing placed there.
     - Fixed by the truncation-error route of R30.
       bench/step_routes.py (reports/step_routes.txt) reproduces the case:
       at the output step and the default trtol the nominal delays of
       that point lie 5.4 ps from the fine step's.
   * - B7
     - dlxtn_1's hold was searched with D set two latch cycles early, and
       lay 3.9 ps optimistic at hot100 with D set 4.5 ns before a 5 ns
       closing ramp. Glitch holds and removals now set the pin just before
       the related ramp.
     - tests/test_hold_history.py; tests/test_constraints.py.
   * - B8
     - The clock gates' ring pairs were judged against the chains'
       difference, which holds the ring's interface term, and missed their
       own CLK-to-GCLK pairs by 7%.
     - The ring without the cell holds its input copy and a matched
       buffer; tests/test_ring.py.

6. Findings after the ring and the repairs
==========================================

The ring, the first repairs and an independent rerun of their results
found the faults below, and reviews of the changed plan found R32 to R37.
The rows that the repairs answer are listed here, and the plan is fixed as
each row states. R35 belongs to the method comparison, which is not built
yet (command:compare in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - No.
     - Finding and fix
     - Covered by
   * - R28
     - Sigma computed at a point moved with the step, by up to 9.9% on
       transition sigma, where the linear crossing at 20% and 80% of a
       slow edge was the cause, and by up to 6.3% on delay sigma at the
       last unseen point of dlxtn_1, where the step was. Crossings are now
       found by a cubic through four time points. In the study every
       sensitivity point runs at its step and at half of it, and halves
       again, at most twice, until every label's sigma and mean shift
       agree within 1% or 0.01 ps.
     - tests/test_measure.py (the cubic on a waveform of known shape, off
       the grid, in the last interval and in both directions, and with
       fewer than four points); tests/test_steps.py and tests/test_sens.py
       (the bounds just inside and past them, the ladder); the step table
       of each fanos sens report under reports/hot125; reports/sigma_step.txt.
       A label that stays unconverged is left out of its LVF table (R34).
   * - R30
     - One maximum step of a twentieth of a 10 ps ramp held over windows of
       about 100 ns, so point (1,7) of dlxtn_1 cost 1388 core-seconds and
       CI read 13 points from the study. The maximum step is now a
       twentieth of the fastest output edge, and trtol 0.5 in every
       transient deck lets truncation-error control place the fine steps
       after each input ramp. Every point is held to the halving bounds,
       table points included, and runs at the step its cell's step file
       records. CI reads no stored point.
     - bench/step_routes.py (reports/step_routes.txt); bench/deck_costs.py
       over every sensitivity point before and after
       (reports/deck_costs.txt); the step files beside the cell
       descriptions, written by fanos sens --prove and fanos lib --prove;
       tests/test_transient.py (the plan's step and trtol in the rendered
       deck); the CI time in the README.
   * - R33
     - On the truncation-error route halving the maximum step alone leaves
       the steps after a ramp as they were, so a proof by halving could
       pass untested. Halving now divides trtol by four and halves the
       maximum step, and the time points in the 0.5 ns after each input
       ramp must rise at least 1.5 times.
     - tests/test_transient.py (trtol in decks at a half and a quarter of
       the step, the count after each ramp, and the count on the latch at
       its step and half of it); tests/test_steps.py (a ratio at and just
       past 1.5); the points column of each step table.
   * - R32
     - Running every sensitivity point at its step and at half of it in
       CI, with the grown index and the constraint searches, would put CI
       at 62 to 81 minutes on two cores. The halving runs in the study
       alone, which records each point's settled step in the committed
       step file beside the cell's description. CI runs each point once at
       that step, and a run that proves nothing refuses a missing or
       garbled step file, a point the file lacks and a point that is not
       on the cell's index. The unit tests share the cores through
       pytest-xdist. The CI target is held by a budget table in the README
       whose lines .ci/run measures and prints on every run.
     - tests/test_steps.py (a missing file or table, a point off the
       index, a point the file lacks); the budget table of .ci/run on a
       clean clone with taskset -c 0,1, given in the README.
   * - R34
     - A 1% bound with no floor cannot hold a mean shift near zero, and a
       point that missed it failed the whole command. The bound is 1% or
       0.01 ps, whichever is larger. A label still unconverged after two
       further halvings is written to the step file with its last moves,
       left out of its LVF table and named in the fanos sens report and
       the fanos lib notes, while the other tables, labels and cells are
       still written.
     - tests/test_steps.py (sigma and mean-shift moves just inside and past
       1% with the finer step above and below, a mean shift of 0.05 ps
       held by the floor from both sides, the unconverged table read back
       and refused when garbled); tests/test_sens.py (a label that never
       converges, through the ladder, the step file and the summary, left
       out of its table and listed); tests/test_library.py and
       tests/test_liberty.py (only that label's table left out).
   * - R36
     - Adding an index position at the reference point, as R18 would, left
       the intervals on either side of it unchecked. An unseen point is
       never an index point. Where a position is added, the unseen point
       that stood there moves to the middles of both intervals that the
       position creates, in both axes, and the report keeps the earlier
       figures, sigma interpolated on the index before the position was
       added against sigma computed there.
     - tests/test_cells.py (an index that grows moves its unseen points,
       once and again, at the first and at the last interval, a position
       outside the index refused, the grown table read back, a garbled
       grown list refused, a point on the index refused as unseen);
       tests/test_sens.py (the earlier figures in the summary and the
       report); reports/hot125/CELL.sens.txt.
   * - R37
     - 200 samples give about 5% standard error on sigma only for a
       near-normal sum. At seed 20261221 one draw of 106.9 mV on X1 of
       dlxtn_1 moved the sample sigma of GATE_N to Q fall delay to 3.228 ps
       against the linear 2.121 ps, and the report could not tell a tail
       draw from a miss of the model. The Monte Carlo report prints a
       bootstrap 90% interval of each sample sigma, from a fixed resampling
       seed, and the paired linear sigma on the same draws. The gate is
       unchanged at CI's seed, and a miss at another seed stands in
       signoff/pending under its seed.
     - tests/test_mc_report.py (a hand-computed paired sigma, a tail sample
       that widens the interval, garbled shift columns and k refused);
       tests/test_report.py (a miss listed by its seed, and a listed miss
       at CI's seed failing CI); reports/hot125/sky130_fd_sc_hd__dlxtn_1.mc.txt
       and .mc_seed20261221.txt; the row
       mc:seed20261221:hot125:sky130_fd_sc_hd__dlxtn_1:GATE_N_Q.
