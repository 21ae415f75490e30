Design review
=============

We keep every finding against the plan here, with its failing case, its
severity, what was done, and the test or run that covers it. Where the part is
not built yet, the row says so and the rule stands in ``signoff/pending``.

- R1 to R10 are the findings of the design review of the architecture, made
  before any design work.
- R11 to R17 are the findings of its "Review after the first landing", made
  when the plan was changed for the stacked cells.
- S1 to S4 came from a second reading of the plan and the specification.
- T1 to T10 come from the review of the first landing, which ran deliberate
  one-line changes on a copy of the code to see which tests catch them. The
  architecture note holds none of them. T10 was found while T7 was being
  repaired, T11 to T13 when the stacked cells joined the library, and T14 when the chain model was merged. The
  review gave no severity, so the T rows carry our own.
- T20 to T28 come from the third review, which ran the landed build of
  commit 12c9bff and sixty one-line changes on a copy of the code. 21 of the
  changes passed every fast test. Each row names the changes of one kind, and
  the repair made every one of them fail at least one test. The exact change
  of each row was made again here on a scratch copy, because the review gave
  its changes by kind and not line by line.
- T29 and T30 were found while the delay calculators were built.

Figures in the R rows are those of the design review of the architecture, from
its own runs, and they were not re-run here. The 6% of S1 is the architecture
note's figure for the paper's closed forms at heavy loads, and the 32% of S2 is
a hand calculation in the architecture note (an Elmore delay of 0.5 RC against
about 0.38 RC behind a fast edge). Figures in the T rows come from the review's
runs on its copy of the code and from the runs on scratch copies made during
the repair. T4 and T10 name their own runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - ``sg13g2_mux2_1`` S to X with A0=1, A1=0 runs through Sb, net6 and X; a
       two-stage chain misses the Sb stage (16%) and gives the wrong sense.
     - high
     - Chains and senses come from the switch-level analysis per side state,
       with any number of stages, checked against the chain's parity. The
       analysis is built; the mux2 model is not (``todo:cell/sg13g2_mux2_1``).
     - ``tests/test_cells.py::test_arcs``, ``test_sense_against_parity``,
       ``test_mux_select_conditions``. The row ``heldout_sg13g2_mux2_1`` is not
       written yet.
   * - R2
     - Slew of ``sg13g2_inv_2`` jumped from 41.6 ps to 35.6 ps between 25.50 fF
       and 25.55 fF where the crossing passes the end of the ramp.
     - high
     - The stage's charge balance is integrated in time with one current
       expression before and after the end of the ramp, so there is no second
       case to join.
     - ``tests/test_model.py::test_continuity_where_crossing_passes_ramp_end``
       at every corner and edge present.
   * - R3
     - The pi's far capacitance was written as ``C2``, which OpenSTA reads as
       the near one.
     - high
     - ``zirc/nets/pi.py`` uses ``C_near`` and ``C_far``, and the reduced
       SPEF writer alone maps them to ``C2`` and ``C1``. OpenSTA's
       ``report_dcalc`` reads the pi back in place, and ``sta_nets_ratio``
       holds OpenSTA on the reduced SPEF to ngspice.
     - ``tests/test_pi.py`` (``C/6``, ``12R/25``, ``5C/6``),
       ``tests/test_sta.py``, and the ``swap_cnear_cfar`` fault, which now
       swaps the pi where it is computed and fails ``nets_ratio``.
   * - R4
     - A SPEF written in kilohms under ``*R_UNIT 1 OHM`` fooled both the
       reference and OpenSTA.
     - high
     - Partly built. OpenSTA reads the written 1000 um Metal2 line back as
       515.0 ohm and 93.02 fF. The reference deck of the nets bench takes the
       generator's tree in memory (``zirc/dcalc/reference.py``), and
       ``sta_nets_ratio`` holds OpenSTA, which reads the written SPEF, to it.
     - ``zirc sta hand-check`` on the generator's
       ``tests/cases/nets/lines/line_metal2_1000um.spef`` and on
       ``tests/cases/nets_hand/metal2_1000um.spef`` in ``tests/test_sta.py``,
       and the ``spef_kilohm`` fault, whose hand check on the generator's
       line must miss, and its ``spef_kilohm_sta_nets`` entry, whose OpenSTA
       bench on 2000 um of Metal1 must miss.
   * - R5
     - D2M at the sink of 2000 um of Metal1 misses the ramp response by 10%.
     - high
     - The sink waveform is the ladder's pin waveform through two poles
       matched to the sink's first three transfer moments
       (``doc/nets.rst``, Sink waveforms). D2M and PERI are reported beside
       it and miss by 2 to 4 of the bound on the CI sample of nets.
     - ``tests/test_sinks.py`` and the sink figures of ``nets_ratio``.
   * - R6
     - The CI budget did not close on 2 cores.
     - high
     - Budget priced per cell, with 11 training points and 6 points in each of
       the decision and CI samples per arc-edge, and the cache keyed by content
       digests.
     - ``reports/budget.md`` and the CI run time.
   * - R7
     - ngspice ran on two threads with ``OMP_NUM_THREADS=1`` alone.
     - medium
     - Every worker sends ``set num_threads=1`` before its first circuit.
     - ``tests/test_spice.py::test_run_is_single_threaded``.
   * - R8
     - The smallest load was never trained, so ``sg13g2_buf_8`` at 1 fF was
       extrapolated 2.9 times past the bound.
     - medium
     - The smallest load is trained at the slow slews. The fastest slew at the
       smallest load is held out in the decision sample
       (``zirc/flow/sample.py``), so ``zirc lib`` leaves out an arc that
       misses there. The CI sample holds the midpoint of the first interval of
       both axes next to it.
     - The ``miller_dropped`` fault (``zirc point`` at 18.6 ps and 1 fF),
       ``heldout_sg13g2_inv_2`` at the first-interval midpoint, and ``make
       accuracy``. ``heldout_sg13g2_buf_8`` is not written yet.
   * - R9
     - With 0.55 um held back, ``B`` and ``dW`` were collinear.
     - medium
     - Fit widths 0.55, 0.74, 1.0 and 2.0 um (nMOS) and 0.84, 1.0, 1.12 and
       2.0 um (pMOS); 1.5 um and one bias point in five held back.
     - ``reports/devices.md`` at every corner,
       ``tests/test_devices.py::test_typical_fit_within_limit``.
   * - R10
     - Slow inputs into 1 fF: delay 13% to 46% long, slew 6% to 21% short.
     - high
     - The measured transfer curve of every arc anchors the model. The input
       offset is applied per output level, so the model's static curve equals
       ngspice's over the whole swing, threshold and slope included. It tapers
       to zero outside the curve's range of gate drive, so it does not alter
       the fully-on current.
     - ``tests/test_model.py::test_slow_input_limit_against_transfer_curve``
       and ``make accuracy`` at the slowest slews.
   * - R11
     - ``sg13g2_nand3_1``, typical corner, 18.6 ps into 1 fF. ``A_B1_C1``
       fall reached a ratio of 2.12 (38.58 ps against 43.16 ps in ngspice),
       because the model lacks the input's 0.43 fC into ``net2`` and takes the
       node at 2.33 fF (1 GHz small-signal) where it moves 1.88 fF per volt.
       ``C_A1_B1`` rise reached 1.88, because only 0.66 fF of the measured
       2.19 fF ``C_M`` is the pin's own coupling and the model charges the rest
       again through its node capacitance.
     - high
     - Not built yet. Per arc, input edge and corner, ngspice is to give each
       stack node's large-signal capacitance, the input injection into the
       nodes next to the pin's device, and ``C_M`` of the pin's own devices.
       With these terms the review's trial brought the two cases to 0.92 and
       0.18. The rule stands in ``todo:cell/sg13g2_nand3_1``,
       ``todo:cell/sg13g2_nor2_2`` and ``todo:cell/sg13g2_a21oi_1``.
     - Nothing yet. ``heldout_sg13g2_nand3_1``, ``heldout_sg13g2_nor2_2`` and
       ``heldout_sg13g2_a21oi_1`` are to cover it.
   * - R12
     - OpenSTA's ``prima`` falls back to ``dmp_ceff_elmore`` on an NLDM
       library without a warning. On 2000 um of Metal1 behind ``sg13g2_buf_8``
       it gave a sink slew of 218.3 ps against 172.2 ps in ngspice (27% high).
     - high
     - ``sta_nets_ratio`` gates OpenSTA's driver-pin delay and sink delay
       under ``dmp_ceff_elmore`` with the reduced and the detailed SPEF, at
       10% or 4 ps. The pin and sink slews are reported under
       ``dmp_ceff_elmore``, ``dmp_ceff_two_pole`` and ``arnoldi``, each named.
     - ``zirc bench sta-nets`` in signoff, ``tests/test_sta_bench.py``.
   * - R13
     - ``zirc lib`` of four cells at nine corners took 102 CPU minutes, 32 s
       per stacked arc-edge. A 2 s calibration target still left 12 to 26 s
       per arc-edge, against 80 CPU minutes for all of CI.
     - high
     - Partly done. The fixed costs are out of ``zirc lib``. Playback runs in
       its own command, ``zirc playback``, which ``make check`` runs. The
       Liberty tables are computed in the worker pool. The shipped Liberty's
       header and axes are parsed once per build into ``build/kit/`` and again
       only when its digest changes. The stage kernel takes moving steps, and
       every model step of ``zirc lib`` runs in the pool. At
       ``typ_1p20V_25C`` the model work of a stacked arc-edge is at most
       0.82 s of CPU and an evaluation at most 1.22 ms a point, except the
       first call on a stage with two stack nodes (up to 2.6 ms). Every
       arc-edge holds the coarse integration to the fine one at the CI
       sample. The other corners are not measured yet.
     - ``reports/budget.md``, which measures ``zirc lib`` and the model work
       (``scripts/bench_stage.py``) before and after the change, and CI's own
       time on 2 cores.
   * - R14
     - ``sg13g2_buf_8``, A rising at 18.6 ps into 187 fF, typical corner. The
       output stage driven by an ideal ramp was 5.2 ps fast of the cell's
       114.8 ps against a 5.7 ps bound. At 1 fF the inner node's slew was
       32.4 ps where a fixed load gives 21.8 ps.
     - medium
     - The stages of a chain are integrated together (``zirc/model/chain.py``),
       each inner net a state and the next stage's gate, with its capacitance
       and the next stage's kick measured in bins of level. The stages before
       the last keep their measured devices, and the last one carries the
       three calibrated parameters.
     - ``tests/test_chain.py::test_inner_net_against_ngspice`` (``net1`` at
       1 fF and 187 fF), ``test_select_inner_net_against_ngspice`` (``Sb``),
       ``heldout_sg13g2_buf_8`` and ``heldout_sg13g2_mux2_1``.
   * - R15
     - ``CI_SAMPLE`` held ``("grid", 6, 6)``, which is also in ``TRAINING``,
       so the gate read a point that the fit saw and the slowest slew into the
       largest load was never tested unseen.
     - medium
     - ``zirc/flow/sample.py`` holds ``TRAINING``, ``DECISION_SAMPLE`` and
       ``CI_SAMPLE``. The decision sample holds grid (0,0), (6,5) and (5,6),
       the last two in place of the training point (6,6).
     - ``tests/test_bench.py::test_training_and_samples_are_disjoint``,
       ``test_samples_hold_their_corners``.
   * - R16
     - ``zirc lib`` left out any arc past the bound on ``CI_SAMPLE``, and
       ``zirc bench heldout`` ran the same six points on the arcs kept. With
       the kit's header the bench printed ``worst_ratio = 0.2461``, the stored
       ratio to the last digit.
     - high
     - ``zirc lib`` leaves out arcs by the decision sample
       (``decision_worst_ratio`` in the model records), and ``zirc bench
       heldout`` runs only the CI sample, which no decision reads. The CI
       sample holds the off-grid point of the first interval of both axes
       (``("mid", 0, 0)``), one in the last interval of both axes
       (``("mid", 5, 5)``) and four grid points elsewhere.
     - ``tests/test_bench.py::test_arc_passing_decision_and_missing_ci_fails``.
   * - R17
     - OpenSTA 3.1 with the landed ``sg13g2_inv_2`` Liberty (typical, 25 C),
       on 1700 um of Metal1 behind a 40 ps edge, gave a driver-pin slew of
       113.7 ps against 188.4 ps in ngspice (40% low), and 18% low behind a
       400 ps edge, while its pin delay stayed within 2.3%. One ramp into one
       ``Ceff`` lacks the slow tail that the far capacitance gives.
     - high
     - Zirc's pin waveform comes from the model integrated with the net's
       two-section ladder (``doc/nets.rst``, Delay calculation), whose pin
       slew ``nets_ratio`` gates. OpenSTA's own pin slew is not gated yet:
       ``sta_nets_ratio`` is to gate its pin delay only and report its slew
       (``todo:sta/spef``).
     - ``nets_ratio`` in signoff (``zirc bench nets``), on the 2000 um Metal1
       line and three other nets at the second slew of the axis, nine
       corners. OpenSTA is not in it yet.
   * - S1
     - One drive factor sets both delay and slew, so heavy loads leave about
       6% on both.
     - high
     - Fixed by the same change as R2: the transition time comes from the
       integrated alpha-power current, linear region included, not from a
       fixed ratio to the delay.
     - ``heldout_sg13g2_inv_2`` in the last interval of both axes, and ``make
       accuracy`` at the slow slews and heavy loads.
   * - S2
     - Reduced SPEF carries one Elmore number per sink, 32% high on 2000 um
       of Metal1, so ``sta_nets_ratio`` could not pass.
     - high
     - The reduced SPEF is written beside every detailed one, with the
       Elmore delay of each sink in its ``*RC``. By R12 and R17 of the design
       review of the architecture, ``sta_nets_ratio`` gates OpenSTA's
       driver-pin delay with both files and only reports its pin slew and
       sink figures, naming the calculator that ran. The row is built with
       the sink delays gated too (``zirc bench sta-nets``).
     - ``tests/test_pi.py``, ``tests/test_sta.py`` (the pi read back from
       ``report_dcalc``).
   * - S3
     - Temperatures between the fitted ones are never compared with ngspice.
     - medium
     - Not built yet (``todo:corners/interpolation``), with its own gated bench
       inside each interval as the rule.
     - Nothing yet.
   * - S4
     - The held-out rows did not say what happens to an arc left out.
     - medium
     - ``zirc lib`` writes one manifest per corner of the arcs it wrote and
       the arcs it left out. The Liberty writer and ``zirc bench heldout``
       both read it. The bench gates every written arc and fails when the
       corner holds none of the cell's arcs. Each left-out arc needs its own
       ``arc:`` row in ``signoff/pending``.
     - ``tests/test_exclusions.py::test_exclusion_at_bound``,
       ``tests/test_bench.py``.
   * - T1
     - With ``arcs.json`` listing ``sg13g2_inv_2/Z``, or with a model record
       whose ``edges`` is empty, ``zirc bench heldout`` printed
       ``worst_ratio = 0.0000`` and exited 0.
     - high
     - The bench stops with an error naming the arc when the manifest and the
       model records disagree, when an arc lacks an edge, when ngspice returns
       fewer results than there are arc-edges, or when no point was compared.
     - ``tests/test_bench.py::test_manifest_arc_missing_from_record_fails``,
       ``test_record_without_edges_fails``,
       ``test_record_with_one_edge_fails``, ``test_no_point_compared_fails``,
       ``test_short_results_fail``.
   * - T2
     - The shell check of ``signoff/pending`` accepted ``zirc:*``, ``*:*`` and
       ``zirc:faults:miller_dropped``, so one row could waive a gate or a whole
       check.
     - high
     - The check moved into ``zirc/pending.py`` (``python -m zirc.pending``).
       It refuses any glob character, any ``zirc`` key on ``arcs``,
       ``reference``, ``lock``, ``faults`` or ``spec`` (every spec row of the
       project is an accuracy gate), and any ``zirc`` key without an item.
     - ``tests/test_pending.py``.
   * - T3
     - Doubling every table value, or swapping ``cell_rise`` and ``cell_fall``
       in the writer, passed all 155 tests.
     - high
     - ``tests/test_model.py::test_tables_hold_the_model`` reads the Liberty of
       every corner back and finds the model's own value of each output edge
       at the 49 shipped grid points of each table kind. On scratch copies the
       doubling and the rise and fall swap each failed at 49 of 49 points.
     - ``tests/test_model.py::test_tables_hold_the_model``.
   * - T4
     - The large-load check took its 0.7 RC figure from the same stage whose
       delay it checked, so swapping the edges moved both and the check still
       passed.
     - medium
     - R is taken from the fitted nMOS alone for the falling output and from
       the fitted pMOS alone for the rising output, at 600 fF and 18.6 ps, in
       a 5% band. Run on the nine-corner models built with this change, the
       own edge landed within 1.3% to 3.4% and the swapped edge 7.2% to 22.6%
       off. The alpha-power hand checks gained a case with the threshold knee
       and DIBL non-zero.
     - ``tests/test_model.py::test_large_load_delay_against_rc``,
       ``tests/test_devices.py::test_saturation_with_knee_by_hand``,
       ``test_linear_with_knee_by_hand``, ``test_knee_below_threshold``.
   * - T5
     - When a device miss stopped a corner, ``zirc lib`` left that corner's
       earlier Liberty, manifest and model records in ``build/``, and the
       tests that looped over built corners passed on the rest.
     - high
     - Such a corner's Liberty, manifest and model records are removed, and
       the corner loops fail unless all nine corners are built.
     - ``tests/test_lib_command.py::test_device_miss_removes_the_corner``, and
       ``model_corners`` and ``liberty_corners`` in ``tests/test_model.py``.
   * - T6
     - ``record_misses`` took the worst edge, and ``min`` in its place passed.
       A test that replaced ``PENDING`` had no effect, because
       ``pending_keys`` bound the path at import.
     - medium
     - The path is read at call time. Tests were added at ratios of 1.0 and
       1.0001, with unequal edges in both orders, and with a listed and an
       unlisted miss.
     - ``tests/test_exclusions.py``.
   * - T7
     - The 1% refinement rule and the bilinear lookup had no test near the
       limit or off the grid in both axes, and ``interp.lookup`` was used
       nowhere in the product.
     - medium
     - Tests were added at 1.02% and 0.98%, with unequal intervals in both
       orders, with different fractions on both axes in the first and last
       cells and past the last grid point (linear extrapolation on the last
       interval), and with NaN and infinite inputs, which are refused. ``make
       accuracy`` reads each written Liberty back through the lookup and
       reports the table's error beside the model's.
     - ``tests/test_liberty.py::test_split_only_past_tolerance``,
       ``test_worst_interval_is_split_first``, ``test_lookup_by_hand``,
       ``test_lookup_past_the_grid``, ``test_lookup_rejects_bad_point``, and
       the ``test_read_*`` tests.
   * - T8
     - On a clean clone, ``zirc lib --corner slow_1p08V_125C --cell
       sg13g2_nand3_1`` characterised the cell and then stopped with "no model
       of sg13g2_inv_2 at slow_1p08V_125C", because the Liberty step wrote
       every cell of the library.
     - low
     - Before it starts, ``zirc lib`` names each cell that no Liberty will
       hold, and each corner whose Liberty it cannot write because a library
       cell has no model there and the run does not characterise it. It
       removes that corner's old Liberty and writes the other corners beside
       what is already built.
     - ``tests/test_lib_command.py``.
   * - T9
     - ``.ci/run`` neither installed nor checked Python 3.11, and the Makefile
       fell back to a path on one machine.
     - medium
     - ``scripts/python311.sh``, called by ``.ci/run``, installs
       ``python3.11`` and ``python3.11-venv`` with apt-get where they are
       missing, and otherwise fails with a plain message. The Makefile takes
       ``python3.11`` from PATH only.
     - ``tests/test_setup.py``.
   * - T10
     - The refinement checks the midpoint of one axis at the grid points of
       the other, and never the centre of a cell, where both fractions are off
       the grid. Both axes also stop at the limit of five added points before
       1% is met, where a limit of 20 gives 19 by 15 points at
       ``slow_1p08V_m40C`` fall (``grid.refine`` on that stage). ``make
       accuracy`` on 2026-12-20 gave a table midpoint ratio of 0.85 at that
       corner and edge, where the model's own worst point was 0.60 (after
       the coarse integration and the stack terms; 0.89 and 0.65 before).
     - medium
     - Not fixed yet (``todo:liberty/cell-centres``).
     - The ``table mid worst`` column of ``reports/accuracy/heldout.md``,
       which ``make accuracy`` reports and no gate reads.
   * - T11
     - Found while the stacked cells joined the library. With one side state
       of ``sg13g2_a21oi_1`` from ``B1`` left out (``A1=1, A2=0``, decision
       ratio up to 2.91), the writer built the default ``B1`` arc from the two
       written states, so the default was not the slowest state that its
       missing ``when`` allows.
     - high
     - The default arc of a pin is written only when every side state of that
       pin is written. Otherwise the pin keeps its ``when`` arcs alone.
     - ``tests/test_library.py::test_no_default_with_a_state_left_out``,
       ``test_b1_states_with_their_conditions``.
   * - T12
     - Found by ``make accuracy`` on 2026-12-20 (commit be387ec). The written
       ``sg13g2_a21oi_1`` arc from ``A2`` falling misses at 96.6 ps into 1 fF
       at ``slow_1p08V_m40C`` (slew ratio 1.04), a held-out point in neither
       sample. It passes its decision sample, its CI sample and signoff
       ``arcs``.
     - medium
     - Not fixed. The decision rule reads the decision sample alone, so the
       arc stays written and stands in ``signoff/pending`` as
       ``todo:accuracy/a21oi-A2-slow``.
     - ``make accuracy``, which exits 1 on it.
   * - T13
     - ``sg13g2_nand3_1`` missed its decision sample on every arc at
       ``typ_1p20V_m40C`` (A 1.08, B 1.05, C 2.13), so it would have been
       left out whole there, and ``zirc bench heldout`` fails at a corner where
       it compares no point (T1). The falling output from ``C`` ran 6 ps fast
       at 18.6 ps into 1 fF, because ``net2`` was lumped into ``net3`` while in
       ngspice it drains 5 to 8 ps later through ``XN1``
       (``scripts/stack_waveforms.py``).
     - high
     - A series chain on the switching side keeps its inner net as a state of
       its own, with its measured capacitance, level and injection. ``C`` fall
       went from 2.06 to 1.06 at ``typ_1p20V_25C``, and every corner now keeps
       at least one arc of the cell, so it is in the library.
     - ``tests/test_stack_order.py``, ``heldout_sg13g2_nand3_1``, and the
       inner-state tests in ``tests/test_model_fast.py`` and
       ``tests/test_stack_terms.py``.
   * - T14
     - The ``miller_dropped`` patch stopped applying twice when
       ``characterize`` changed around its line, and only signoff's
       ``faults`` check, minutes into ``make check``, said so.
     - low
     - Every patch in ``tests/faults`` is dry-run against the tree, and its
       first line must say that it is a deliberate test bug.
     - ``tests/test_faults.py``.
   * - T15
     - Found by signoff ``arcs`` with ``sg13g2_buf_8`` and ``sg13g2_mux2_1``
       in the Liberty (commit 32c802f with the inner nets in bins). It failed
       five slews of chain arcs at slow inputs into light loads, 5.3% to 8.6%
       slow, for example ``sg13g2_mux2_1`` from ``A1`` falling at
       ``fast_1p32V_m40C``, 105.1 ps against 96.74 ps at 2404 ps into
       14.4 fF. Every such arc had passed its decision sample, which held no
       point there, and several missed their own training point at the
       slowest slew into 1 fF.
     - high
     - The decision sample holds grid (6, 1) and the midpoint of the last slew
       and first load intervals, and an arc is left out where it misses at its
       training points as well. ``sg13g2_buf_8`` is then in the Liberty at
       four corners, ``sg13g2_mux2_1`` keeps its select arcs at eight, and
       the held-out rows of the two cells name the corners that hold them.
       The model error itself stood as ``todo:model/chain-slow-light`` until
       T17, and stands as ``todo:model/side-node``.
     - ``tests/test_exclusions.py::test_training_points_count_as_well``,
       ``tests/test_bench.py::test_samples_hold_their_corners``, and
       ``zirc misses`` (``tests/test_lib_command.py``), which fails when a
       held-out row's corners differ from the corners whose Liberty holds its
       cell.
   * - T16
     - Found while ``sg13g2_mux2_1`` joined the chain model. The node of the
       branch that is not selected (``net5``, ``net3``) joins ``net6``
       through its device part way through the swing and lags it, so no
       fixed capacitance of ``net6`` gave both its delay and the output slew.
     - high
     - The inner net's capacitance is kept in bins of level from a 400 ps
       ramp. The data arcs' worst ratios on the former decision points fell
       from 1.48 to 2.80 to 0.13 to 1.31, but they still miss at slow inputs
       and are left out at every corner (``todo:model/side-node``).
     - ``tests/test_chain.py::test_inner_net_bins_follow_a_net_that_joins_late``,
       ``test_inner_capacitance_is_taken_at_its_own_level``.
   * - T17
     - Found while the row ``todo:model/chain-slow-light`` was worked on. The falling
       output slew of ``sg13g2_buf_8`` at slow inputs into light loads was
       5% to 6% slow, so the cell was left out at five corners. At
       ``typ_1p20V_25C``, 2507 ps into 1 fF, the model gave 84.1 ps against
       79.5 ps. Driven by ngspice's own ``net1``, the last stage gave 78.4 ps,
       so the error lay before it.
     - high
     - Three measured terms. The inner net's capacitance is measured with the
       next output held at its starting rail, at mid rail and at its final
       rail, and the kernel interpolates between them (``net1`` takes 0.7 fF
       to 1.3 fF more while ``X`` is still at the rail). Every stage before
       the last gets a short-circuit weight from DC runs near the next
       stage's switching point. The inner net of the select arc of
       ``sg13g2_mux2_1`` gets the charge that the next stage's stack nodes
       push back into it. Both cells are then in the Liberty at all nine
       corners. The slew is still 3% to 4% slow there, and the rest of the
       error is not assigned.
     - ``tests/test_chain.py``, ``tests/test_drive.py``.
   * - T18
     - Found by timing the phases of ``zirc lib`` on 2 cores from an empty
       build: the measurement decks took 1472 s of 2272 s, while their
       ngspice runs took about 350 s of CPU. One libngspice loads each deck
       more slowly than the last (0.13 s for the first, 1.06 s after 400,
       with the kit's model library in every deck), and a worker loaded
       about 1100 of them.
     - high
     - The run pool is made anew every 40 decks a worker
       (``pool.RECYCLE_JOBS``). The measurements then took 526 s and
       ``zirc lib`` 1305 s on the same 2 cores (``reports/budget.md``).
     - ``tests/test_spice.py::test_results_keep_their_order_across_fresh_pools``,
       ``test_a_failure_in_a_later_pool_is_raised``.
   * - T19
     - Found while the reduced SPEF was read back. OpenSTA 3.1 keeps the pi of
       an ``*R_NET`` under the rising edge of max analysis alone, so a
       falling driver output sees the pin capacitance and no wire, with no
       warning. On 2000 um of Metal1 driven by ``sg13g2_inv_2`` with Y
       falling, the reduced file gave 22.6 ps and the detailed one 103.3 ps.
     - high
     - Worked around: beside each reduced SPEF a Tcl file sets the pi and the
       Elmore delays of the falling edge and the min analysis with
       ``sta::set_pi_model_cmd`` and ``sta::set_elmore_cmd``, and ``zirc sta``
       sources it. The falling output then gives 103.3 ps from the reduced
       file. The rising edge of max analysis keeps what the SPEF says. A test
       still expects no pi on the falling edge without the Tcl, so that a
       change in OpenSTA shows.
     - ``tests/test_sta.py``, ``tests/test_spef.py``.
   * - T20
     - ``pytest.approx(x, rel=...)`` keeps pytest's absolute tolerance of
       1e-12, so on farads and seconds it accepts anything within 1 pF or
       1 ps (``16e-15 == approx(83e-15, rel=1e-9)`` holds). A reduced writer
       that wrote ``C_far`` alone as the ``*R_NET`` total passed, and so did
       wrong node, sink and total capacitances, Elmore delays, ``C/6`` and
       ``5C/6`` of the uniform line, the 93.02 fF of Metal2 and ``C2`` and
       ``C1`` of the ``report_dcalc`` parser.
     - medium
     - Every ``approx()`` in the tests names ``abs=`` (0, or a value in the
       compared unit), with pytest's relative 1e-6 kept where no ``rel`` was
       given.
     - ``tests/test_approx.py`` scans every test file for an ``approx()``
       without ``abs=``. ``tests/test_spef.py``, ``tests/test_pi.py`` and
       ``tests/test_sta.py::test_dcalc_pi_in_user_units`` now fail on each
       change above.
   * - T21
     - SPEF units: the ``KOHM`` scale set to 1, the ``PF`` scale set to
       1e-15, the multiplier of ``*C_UNIT 10 FF`` ignored, ``*T_UNIT`` ignored
       on a reduced file, and ``*L`` taken as fF under any ``*C_UNIT``, each
       passed.
     - high
     - No product change was needed.
     - ``tests/test_spef.py::test_net_in_other_units_reads_the_same``
       rewrites a committed net in ``KOHM``, ``PF``, ``10 FF`` and ``PS``
       with its values scaled and reads back the same SI values.
   * - T22
     - SPEF reader: a repeated ``*CAP`` node that overwrote its first value,
       a negative ``R`` or ``C1`` in ``*C2_R1_C1``, a negative ``*CAP`` read
       without a word, and a total check ten times wider than 1e-6, each
       passed.
     - high
     - The reader sums a node listed twice, as OpenSTA 3.1 reads it, and
       refuses a negative ``*CAP``, ``*RES`` or ``*L`` with the line and the
       node. The total's message prints nine digits, so a case just past the
       limit does not print two equal numbers.
     - ``tests/test_spef.py``: ``test_node_listed_twice_under_cap_holds_the_sum``,
       ``test_negative_resistance_or_far_capacitance_of_the_pi_fails``,
       ``test_negative_capacitance_fails``,
       ``test_negative_resistance_or_pin_capacitance_fails`` and
       ``test_total_capacitance_limit_is_a_millionth_of_the_cap_sum`` at 0.9
       and 1.1 millionths either side.
   * - T23
     - Reduced writer: ``PIN_CAP NONE`` written in a reduced file passed, and
       only the committed reduced files went through the ``report_dcalc``
       readback.
     - medium
     - No product change was needed.
     - ``tests/test_spef.py::test_design_flow_names_the_pin_capacitance_of_each_file``
       and ``tests/test_sta.py::test_opensta_uses_the_pi_of_a_freshly_written_reduced_net``.
   * - T24
     - Tables tied to their edge: ``cell_rise`` and ``cell_fall`` swapped in
       ``library.py``, the rise and fall pin capacitances swapped, and
       ``slews * 0.6`` written where the model takes ``slew / 0.6``, each
       passed.
     - high
     - No product change was needed.
     - ``tests/test_library_edges.py``: stub stages whose rise and fall
       differ and that keep the ramp they are given, and records with unequal
       rise and fall charges in both orders.
   * - T25
     - Decision bookkeeping: the cell row of ``exclusions`` taking the least
       ratio, and ``library.write`` writing an arc that missed, both passed.
       ``test_misses_fail_on_a_heldout_row_off_its_corners`` passed only
       because its fixture's pending row was stale.
     - high
     - The fixture keeps its device fits in their own file and holds no
       stale row, and the test first passes with no mismatch.
     - ``tests/test_exclusions.py::test_cell_row_takes_the_worst_arc`` (worst
       arc first and last), ``tests/test_library_edges.py::test_missed_arc_is_not_written``
       and ``test_cell_with_every_arc_missed_is_not_written``, and the mended
       ``tests/test_lib_command.py`` test.
   * - T26
     - OpenSTA logs: a count of partially unannotated drivers and a bare
       unannotated driver line were both ignored by ``zirc sta read``.
     - high
     - ``opensta.check_annotation`` reads the annotation report section by
       section and fails on an unannotated driver of the case, on any
       partial count above zero, and on a missing count. The canned reports
       are OpenSTA 3.1's own output on ``tree_unbalanced_2`` with a sink cut
       from its SPEF and with the ``side`` net alone.
     - ``tests/test_sta.py::test_unannotated_driver_fails_the_annotation_check``
       and ``test_net_with_a_sink_cut_from_its_spef_fails_the_read``.
   * - T27
     - ``writer.axis([1, 1, 2])`` was accepted once ``b <= a`` became
       ``b < a``.
     - low
     - No product change was needed.
     - ``tests/test_liberty.py::test_axis_not_positive_and_rising_fails``
       (repeats in the first and last pair) and
       ``test_axis_repeated_in_a_table_fails``.
   * - T28
     - The review could not reach the chain code, whose tests need
       ``build/devices``. Sixteen one-line changes were made there on a
       scratch copy with a device build. Four passed: the kick read at the
       inner net's own level instead of the next output's, the stack-node
       charge doubled in the kernel, the measured short-circuit weight not
       kept by ``build_chain``, and the inner-net rows of ``chain_terms``
       reversed.
     - high
     - No product change was needed.
     - ``tests/test_chain_terms.py``, which calls the kernel's chain rates,
       ``back_terms``, ``chain_terms``, ``chain_jobs`` and ``build_chain``
       with hand values and stub runs. It fails on all sixteen changes.
   * - T29
     - The ``ceff`` calculator as the plan gave it, with its charge from the
       model's waveform into the lumped trial capacitance, put Ceff 10 to
       20 fF low behind ``sg13g2_inv_2``: 60.2 fF against the 74.4 fF that
       ngspice's driver put into 2000 um of Metal1 up to the pin's 50% at
       ``typ_1p20V_25C``, and a pin delay 12% early. The waveform into a
       lumped load speeds up into its 50% point, where the pin of a resistive
       net slows down.
     - high
     - The charge comes from the model's pin waveform with the net's ladder as
       its load (``doc/nets.rst``, Delay calculation). Ceff is then 74.2 fF
       and the delay 132.4 ps against ngspice's 134.0 ps. The pi's own
       waveform left it up to 8 ps early on the Metal1 to Metal5 via ladder.
     - ``tests/test_dcalc.py`` (the bracket, the count, the waveform charge by
       hand), ``tests/test_nets_reference.py::test_ceff_holds_the_charge_to_the_pin_50_percent``
       and the ``ceff`` delay in ``nets_ratio``.
   * - T30
     - The pin delay of the pi and the ladder falls by up to 0.6% as every
       sink pin grows on ``line_metal1_2000um`` and
       ``ladder_via_metal1_metal5_2000um``, where a linear solve of the whole
       tree behind a resistive driver rises.
     - low
     - None yet. The reductions keep the moments, not the response
       (``todo:dcalc/pin-monotonic``).
     - ``tests/test_dcalc.py::test_pin_delay_rises_with_the_sink_pins_of_the_sample_nets``,
       whose failing cases are expected failures.
   * - T31
     - With each sink pin as one capacitance, its charge from 20% to 80% of
       its input swing, the ladder's pin slew on 50 um of Metal2 behind
       ``sg13g2_inv_2`` missed by 1.14 to 1.71 of the bound at the fast
       corners and at ``typ_1p20V_25C`` and ``typ_1p20V_125C``. The sink's
       Miller charge comes late in the edge, where the driver's current is
       already falling, so equal charge over the edge is not equal time.
     - high
     - Each sink's charge through its swing comes from its charge runs, and
       the part above its least capacitance sits on the far node of the
       ladder and the pi, as a capacitance that follows that node's voltage
       (``doc/nets.rst``, Sinks). The worst ladder slew at the nine corners
       is then 0.61.
     - ``tests/test_sink_charge.py`` and the ``ladder`` slew in
       ``nets_ratio``.
   * - T32
     - A default group took each transition from the state with the largest
       delay, 1.93 of the bound at 2.1 ns into 1.7 fF (``sg13g2_a21oi_1`` ``B1``).
     - high
     - The largest transition over the states.
     - ``tests/test_default_groups.py``
