Design review
=============

The design review of the plan holds findings R1 to R10, and a second reading of
the plan and the specification raised four more cases (S1 to S4). The table
keeps each finding with its failing case, its severity, what was done, and the
test or run that covers it. Where the part is not built yet, the row says so and
the rule stands in ``signoff/pending``.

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
     - Not built yet. The rule (``C_near`` and ``C_far`` in code, mapped to
       ``C2`` and ``C1`` in the writer alone) is in ``todo:nets/spef-reduced``.
     - Nothing yet.
   * - R4
     - A SPEF written in kilohms under ``*R_UNIT 1 OHM`` fooled both the
       reference and OpenSTA.
     - high
     - Not built yet. The reference deck must come from the generator's tree
       in memory (``todo:sta/spef``, ``todo:fault/spef-kilohm``).
     - Nothing yet.
   * - R5
     - D2M at the sink of 2000 um of Metal1 misses the ramp response by 10%.
     - high
     - Not built yet (``todo:dcalc/sink-ramp``).
     - Nothing yet.
   * - R6
     - The CI budget did not close on 2 cores.
     - high
     - Budget priced per cell, 11 training and 6 CI held-out points per
       arc-edge, cache keyed by content digests.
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
     - The smallest load is trained at the slow slews, and the fastest slew at
       the smallest load is held out (``zirc/model/sample.py``).
     - ``heldout_sg13g2_inv_2`` and the ``miller_dropped`` fault.
       ``heldout_sg13g2_buf_8`` is not written yet.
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
       and the held-out sample at the slowest slew.
   * - S1
     - One drive factor sets both delay and slew, so heavy loads leave about
       6% on both.
     - high
     - Fixed by the same change as R2: the transition time comes from the
       integrated alpha-power current, linear region included, not from a
       fixed ratio to the delay.
     - ``heldout_sg13g2_inv_2`` at the slowest slew and largest load, and
       ``make accuracy``.
   * - S2
     - Reduced SPEF carries one Elmore number per sink, 32% high on 2000 um
       of Metal1, so ``sta_nets_ratio`` could not pass.
     - high
     - Not built yet. The rule is in ``todo:nets/spef-reduced``: the reduced
       SPEF is gated on driver-pin delay and slew, sink delays on the detailed
       SPEF with a higher-order calculator.
     - Nothing yet.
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
     - ``tests/test_model.py::test_exclusion_at_bound``,
       ``tests/test_bench.py``.
