Driver model
============

Each arc and output edge is reduced to an equivalent inverter stage. For a
falling output the switching device is the pull-down and the opposing device
the pull-up, and the rising output is the same with the devices exchanged.
Internally every time is a full rail-to-rail ramp duration; the Liberty slew
(20% to 80%) is converted with ``tau = slew / 0.6`` only where a table is read
or written.

Charge balance
--------------

The output node obeys the charge balance of Rossello and Segura: the charge
that the switching device removes equals the load charge, the coupled charge
through the gate-drain capacitance ``C_M`` and the charge that the opposing
device supplies while both conduct. We solve it in its differential form,

.. code-block:: text

   (C_L + C_P + C_M) dx/dt = w_sc * I_o(VDD - g, VDD - x) - k_d * I_s(g, x) + C_M dg/dt

with both currents from the alpha-power law, linear region included, and the
input ramp ``g(t)``. The integration is BDF2 in two phases (ramp and tail), in
a compiled kernel (``zirc/model/kernel.py``). We do not use the paper's closed
forms, which take the switching device as saturated. The differential form has
one current expression before and after the end of the input ramp, so delay and
slew are continuous there, and the transition time includes the linear region,
so it has no fixed ratio to the delay.

``C_M`` is measured: an ngspice run of the cell with the output and every
internal net held and a 20 ps input ramp, less the quasi-static conduction
current at each input voltage, integrated over the swing. The output is held at
mid rail and the internal nets at their DC levels there, so the held output
fills no stack node and ``C_M`` is the gate-drain coupling of the pin's own
devices at the output.

Integration
-----------

The kernel integrates the output and the stack nodes with BDF2, with a backward
Euler step at the start and at the end of the input ramp, where the input's
slope changes. A point stops once its output has crossed 20% of the supply,
the last level that the tables need. Two step settings are kept in
``zirc/model/inverter.py``.

.. list-table::
   :header-rows: 1

   * - integration
     - steps
     - Newton
     - used by
   * - coarse (``COARSE``)
     - no node moves more than 1% of VDD in a step at its extrapolated rate,
       and no step is longer than a 40th of the ramp or of the tail
     - at most 6 iterations, stopped once an update is below 1e-9 of VDD; a
       step that does not settle is retried at a quarter of its length
     - calibration, tables, comparisons
   * - fine (``FINE``)
     - 300 fixed steps over the ramp and 900 over the tail
     - 4 iterations, each with a fresh Jacobian
     - the integration check

The coarse integration keeps its Jacobian while each Newton update shrinks by
a factor of four, and rebuilds it otherwise. Its steps follow the state, so a
calibrated parameter moves the result by a little noise at the size of the
Newton tolerance, and the calibration therefore takes its finite differences
at 1e-4 of each parameter.

``zirc lib`` holds the coarse integration to the fine one for every arc-edge
after its calibration. Both are run at the six points of the CI sample, and the
difference in delay and in slew is divided by the bound, with the fine value in
place of ngspice. A difference of 0.1 or more (``LIMIT`` in
``zirc/model/integration.py``) stops the run with the arc-edge, the figure and
the point. The worst ratio is kept as ``integration_worst_ratio`` in the model
records.

Note that the fine integration is not always the closer one. At a slow ramp
into the smallest load the output switches within a few of its fixed ramp
steps. For ``sg13g2_inv_2`` at ``fast_1p32V_25C``, falling, 2507.4 ps into
1 fF, the fine slew is 0.97 ps from an integration with ten times its
steps and the coarse slew 0.11 ps, so the check reads 0.08 there. That
point is a grid point and not in the CI sample.

The input offsets need, for every level of the transfer curve, the gate drive
at which both stacks carry the same current. Each level is solved by Newton on
the gate and the stack nodes together, from the two levels before it, with
nested bracketed solves where Newton does not settle inside the rails. The
offsets are cached on the stage's content, because the tables and comparisons
call the model many times with the same calibration.

Calibrated and measured terms
-----------------------------

.. list-table::
   :header-rows: 1

   * - term
     - source
   * - alpha-power devices
     - DC sweeps per corner (``reports/devices.md``)
   * - ``C_M``
     - ngspice run with the output and the internal nets held
   * - stack node capacitance, input injection
     - ngspice runs per arc and input edge (Stacks)
   * - input offset per output level
     - the arc's DC transfer curve, one ngspice sweep per corner
   * - drive factor ``k_d``, ``C_P``, short-circuit weight ``w_sc``
     - lmfit to the 11 training transients of each arc-edge

The input offset anchors the slow-input limit. For every output level ``x`` of
the measured transfer curve, the offset is the gate drive at which the model's
two currents balance less the gate drive that ngspice needs to hold ``x``. The
model's static curve is then ngspice's, threshold and slope included. The
offset tapers to zero between the curve's range of gate drive and either rail,
because outside that range it would only scale the fully-on current, which the
drive factor already sets.

The device law has two terms beyond the plain alpha-power law, a fitted
softplus knee at threshold and a DIBL coefficient (``reports/devices.md``).

Stacks
------

A gate with series devices is reduced per arc and edge from its switch-level
analysis. On each side (switching and opposing) the pin's own device is kept,
and the conducting devices between it and its rail, and between it and the
output, collapse into one fully-on device each (series ``1 / sum(1 / W)``,
parallel widths add, by a resistive solve of the conducting network). The two
nodes next to the pin's device are states of the integration, so the pin
device's source rises under current and its threshold follows the body effect
there, and a node that starts charged (``sg13g2_nand3_1`` from ``C``, with
``net2`` and ``net3`` near ``VDD - VT``) must be emptied before the output
moves. Their starting voltage is the DC operating point before the edge.
Internal nodes that move but are not next to a pin device (a node that the
output drags through a fully-on device) add their charge to the load.

On the switching side a stack that is a series chain keeps one more node. The
device next to the pin's device stands alone, the rest of the chain collapses
beyond it, and the net between them is a state with its own capacitance,
starting voltage and injection. In ``sg13g2_nand3_1`` this is ``net2`` from
``C`` (above the pin, ``XN0`` left between it and ``Y``) and ``net3`` from
``A`` (below the pin, ``XN2`` left between it and ``VSS``). Each of these nodes
is measured with the other state nodes held, so the far end of its stack is a
held node and no ammeter is placed there. The opposing side keeps the plain
collapse.

The charges of the stack nodes are measured per arc, input edge and corner
(``zirc/flow/jobs/stack.py``). Every run is a 20 ps ramp with a 30 ps tail,
less the DC current of the same holds at the same voltage of the ramped
source, integrated over the run. A DC sweep overshoots its end points by two
steps, because ngspice can stop one step short and the clamped end point would
then be integrated over the whole tail.

.. list-table::
   :header-rows: 1

   * - term
     - deck
     - ramped
     - held
     - taken
   * - DC levels
     - ``cell_levels.sp``
     - none (two operating points)
     - output free, and output at mid rail
     - each internal net at the input's start and end
   * - node capacitance
     - ``cell_stack_node.sp``
     - the node
     - input at its end level, output at mid rail, other state nodes
     - charge into the node and out through the far end of its collapsed
       stack (a 0 V source), per volt of the node
   * - input injection
     - ``cell_stack_injection.sp``
     - the input
     - output at its starting rail, every internal net where it starts
     - charge into each held net per volt of input, in farads
   * - ``C_M``
     - ``cell_stack_coupling.sp``
     - the input
     - output at mid rail, every internal net at its level there
     - charge into the output per volt of input

The node is driven from its level before the edge to its level after. A node
that sits still in DC (``net2`` of ``sg13g2_nand3_1`` from ``A``) is driven
instead to where it goes during the edge. On the switching side that is its
level with the pin device on and the output at mid rail (0.245 V for ``net2``,
which peaked at 0.269 V in a transient at 18.6 ps into 1 fF). On the opposing
side the input's injection pushes it past its rail while the pin device turns
off (``net2`` fell to -72 mV and ``net1`` of ``sg13g2_nor2_2`` rose 86 mV
above ``VDD``), so it is driven 0.1 V past its rail. The nets of its collapsed
stack are left free, so they move with it and their charge is part of the
figure, and the far end of the stack is measured so that the charge it passes
is counted even though the stack leaks to a rail or to the output. The input
is held at its end level because the injection is taken with the node where it
starts, so the two runs join the state before the edge to the state after it.

The injection is stored with the sign of the charge per volt of input, so it is
positive where a rising input pushes charge into the net and a falling input
draws charge out. In the model each stack node's balance gains ``q * dg/dt``,
where ``g`` is the stage's gate drive. The switching side's nodes count from the
same rail as the gate, so the figure keeps its sign there (``q_s``, ``q_d``).
The opposing side's nodes count from the other rail, so it changes sign
(``q_os``, ``q_od``), as ``stage.build`` sets them.

The first version of the architecture note collapsed the whole stack into one
device. We chose the form above on ``zirc lib --cell`` runs of the three
stacked cells during the work of the first landing. At ``typ_1p20V_25C`` the
plain collapse left ratios up to 14, and the mean of the two states' node
capacitance up to 6, both with earlier versions of the stage code. Over nine
corners the form above reached 0.2 to 3.3. All three figures were read on the
sample that was then called the CI sample. Of its six points, two are now in
the decision sample, one is in the CI sample and one is a training point, so
the decision sample and that point of the CI sample are not blind to these
choices for the stacked cells. Those runs were not kept and cannot be re-run
from this tree.

The large-signal node capacitance, ``C_M`` of the pin's own devices and the
injection now enter the stage (finding R11 of the design review of the
architecture). We compared the model with ngspice at three points of every
arc-edge of the three cells at ``typ_1p20V_25C`` with ``zirc point``, once on
commit 1b0eaa3 (small-signal node capacitance, ``C_M`` with the output alone
held, no injection) and once on commit 19102f2 (the terms above), each after
its own ``zirc lib --corner typ_1p20V_25C --cell`` run of the three cells. A
figure is the worse of the delay and slew ratios, before and after. None of
these points trains the stage, but 18.6 ps into 1 fF is in the decision sample.

.. list-table::
   :header-rows: 1

   * - arc-edge
     - 18.6 ps, 1 fF
     - 18.6 ps, 23.4 fF
     - 174 ps, 1 fF
   * - ``nand3_1/A_B1_C1/fall``
     - 2.12 to 1.27
     - 0.56 to 0.33
     - 0.70 to 0.49
   * - ``nand3_1/A_B1_C1/rise``
     - 0.10 to 0.15
     - 0.06 to 0.10
     - 0.08 to 0.21
   * - ``nand3_1/B_A1_C1/fall``
     - 0.45 to 0.94
     - 0.07 to 0.27
     - 0.88 to 0.05
   * - ``nand3_1/B_A1_C1/rise``
     - 0.83 to 0.14
     - 0.45 to 0.10
     - 0.45 to 0.10
   * - ``nand3_1/C_A1_B1/fall``
     - 0.46 to 2.06
     - 0.06 to 0.73
     - 0.74 to 0.71
   * - ``nand3_1/C_A1_B1/rise``
     - 1.88 to 0.29
     - 0.86 to 0.14
     - 0.72 to 0.19
   * - ``nor2_2/A_B0/fall``
     - 0.72 to 0.19
     - 0.77 to 0.16
     - 0.22 to 0.49
   * - ``nor2_2/A_B0/rise``
     - 0.29 to 1.30
     - 0.57 to 0.52
     - 0.82 to 0.86
   * - ``nor2_2/B_A0/fall``
     - 0.30 to 0.23
     - 0.35 to 0.20
     - 0.44 to 0.36
   * - ``nor2_2/B_A0/rise``
     - 0.78 to 0.42
     - 0.32 to 0.11
     - 0.10 to 0.09
   * - ``a21oi_1/A1_A21_B10/fall``
     - 1.63 to 0.52
     - 0.51 to 0.19
     - 0.35 to 0.32
   * - ``a21oi_1/A1_A21_B10/rise``
     - 0.38 to 1.50
     - 0.38 to 0.33
     - 0.57 to 0.57
   * - ``a21oi_1/A2_A11_B10/fall``
     - 2.95 to 0.85
     - 1.05 to 0.31
     - 0.25 to 0.08
   * - ``a21oi_1/A2_A11_B10/rise``
     - 1.81 to 1.37
     - 0.90 to 0.32
     - 0.61 to 0.40
   * - ``a21oi_1/B1_A10_A20/fall``
     - 0.27 to 0.21
     - 0.13 to 0.07
     - 0.31 to 0.29
   * - ``a21oi_1/B1_A10_A20/rise``
     - 0.44 to 0.21
     - 0.09 to 0.05
     - 0.10 to 0.11
   * - ``a21oi_1/B1_A10_A21/fall``
     - 0.39 to 0.23
     - 0.22 to 0.08
     - 0.42 to 0.30
   * - ``a21oi_1/B1_A10_A21/rise``
     - 1.15 to 0.39
     - 0.31 to 0.06
     - 0.20 to 0.10
   * - ``a21oi_1/B1_A11_A20/fall``
     - 1.51 to 1.68
     - 0.82 to 0.96
     - 1.70 to 1.76
   * - ``a21oi_1/B1_A11_A20/rise``
     - 2.81 to 1.97
     - 0.87 to 0.65
     - 1.06 to 0.84

The terms bring ``nand3_1`` ``A`` fall from 2.12 to 1.27 and ``C`` rise from
1.88 to 0.29, and ``a21oi_1`` ``A2`` fall from 2.95 to 0.85. They make three
arc-edges worse, each with a stack node above the pin's device:
``nand3_1`` ``C`` fall (0.46 to 2.06), ``nor2_2`` ``A`` rise (0.29 to 1.30) and
``a21oi_1`` ``A1`` rise (0.38 to 1.50). Before, the first of these was right
by chance, because the old ``C_M`` also carried the charge that the held output
put into ``net2`` and ``net3``. On the two rising outputs the injection into the
node above the pull-up device is what hurts. A probe that set it to zero and
recalibrated the stage on the same training points read 0.82 and 1.03 at
18.6 ps into 1 fF, where ``nand3_1`` ``C`` fall read 2.93. We keep the term
alike for every arc, because choosing it per arc on these points would tune the
model to held-out data. ``a21oi_1`` ``B1`` with ``A1=1, A2=0`` stays near 2 at
the light loads; its ``net1`` is charged through the output and the conducting
``A1`` device and is lumped into the load.

The collapse of a series chain into one device was the cause of the
``nand3_1`` ``C`` fall miss. We compared the model's states with the internal
nets of one ngspice run at 18.6 ps into 1 fF at ``typ_1p20V_25C``
(``scripts/stack_waveforms.py``). From ``C``, ``net3`` is emptied by the pin's
device and falls from 1.17 V to 0.34 V by the end of the ramp (31 ps), while
``net2`` holds 1.03 V until then and reaches 0.39 V only at 40 ps, because its
charge must pass through ``XN1``. The collapsed device took ``net3`` as the
source of ``XN0``, with the body bias there, so the output left its peak about
5 ps early (1.21 V at 40 ps, where ngspice was at 1.33 V). The delay was
52.9 ps against 58.9 ps. With ``net2`` as a state, ``net2`` follows ngspice
within 20 mV and ``net3`` within 50 mV over the edge, and the delay is
58.1 ps. From ``A`` the model's ``net2`` already followed ngspice within
12 mV, so the change there is small.

The decision and training ratios of the six falling arc-edges moved as below
(``zirc lib --corner typ_1p20V_25C --corner typ_1p20V_m40C --cell
sg13g2_nand3_1``, before and after). The rising outputs and the other cells,
which have no series chain on their switching side, did not change.

.. list-table::
   :header-rows: 1

   * - arc-edge
     - corner
     - decision
     - training
   * - ``nand3_1/A_B1_C1/fall``
     - ``typ_1p20V_25C``
     - 1.27 to 1.02
     - 0.51 to 0.48
   * - ``nand3_1/B_A1_C1/fall``
     - ``typ_1p20V_25C``
     - 0.94 to 0.94
     - 0.48 to 0.48
   * - ``nand3_1/C_A1_B1/fall``
     - ``typ_1p20V_25C``
     - 2.06 to 1.06
     - 1.05 to 1.34
   * - ``nand3_1/A_B1_C1/fall``
     - ``typ_1p20V_m40C``
     - 1.08 to 0.84
     - 0.49 to 0.46
   * - ``nand3_1/B_A1_C1/fall``
     - ``typ_1p20V_m40C``
     - 1.05 to 1.05
     - 0.60 to 0.60
   * - ``nand3_1/C_A1_B1/fall``
     - ``typ_1p20V_m40C``
     - 2.13 to 1.09
     - 1.11 to 1.40

The ``C`` fall decision figure is now set by the slew at 18.6 ps into 1 fF
(38.2 ps against 36.1 ps). Its training figure grew, and is set by the slew at
640.8 ps into 1 fF (88.8 ps against 95.2 ps). At that point both nets follow
ngspice but fall late, ``net2`` by up to 96 mV and ``net3`` by up to 69 mV,
and the output passes 80% 7 ps late. Both stack devices run there with their
sources between 0.4 V and 1.0 V, above the largest body bias of the device
sweeps (0.6 V), so the device law there is a likely cause, which we have not
checked. Scaling both node capacitances by 0.78 with a fresh calibration moved
the training figure to 0.99 and the decision figure to 1.38, so the two points
pull against each other. We keep the capacitances as measured.

The three cells are in the Liberty at nine corners with every arc that passes
its decision sample. Each arc left out stands in ``signoff/pending`` with its
worst ratio on that sample.

Side nets
~~~~~~~~~

A side net hangs on the output through one device whose gate a side pin holds
on, and every other device on it is held off (``stage.side_nets``). Of the
one-stage arcs only ``sg13g2_a21oi_1`` ``B1`` with ``A1=1, A2=0`` has one:
``net1`` behind ``XN1`` (nMOS, 0.74/0.13 um), with ``XN2`` held off by
``A2=0``. The net carries no DC current, so the static solves never see it.
During an edge it follows ``Y`` through ``XN1`` and lags it.

Its charge used to be folded into ``c_int`` (1.32 fF at ``typ_1p20V_25C``,
about the 1.58 fC that ``net1`` moves over 1.2 V), which spread it over the
whole swing of ``Y``. We ran ``scripts/side_node_probe.py`` of commit 7f0c058
against that model at ``typ_1p20V_25C``:

- With ``Y`` falling, ``net1`` starts at 1.03 V and crosses mid rail 10 ps
  after ``Y`` at 18.6 ps into 1 fF and 61 ps after it at 2507 ps into
  23.4 fF. It stands 0.43 V and 0.32 V above ``Y`` when ``Y`` crosses mid
  rail.
- With ``Y`` rising, ``net1`` follows from the start of the swing and stops at
  0.76 V to 0.83 V within the run, a threshold short of its DC level of
  1.03 V, because ``XN1`` passes the high level by subthreshold conduction
  only.
- At 18.6 ps into 1 fF ``net1`` holds a quarter of the charge at ``Y``. ``Y``
  fell at 20.3 ps in ngspice and at 23.6 ps in the model, which charged
  ``net1`` from the first millivolt of the swing.

The side net is now one more state of the kernel, with its own device,
capacitance and starting voltage. In the stage's coordinates (switching rail at
0, output ``y`` falling from ``VDD``) the current from the side net ``z`` into
the output is

.. code-block:: text

   hi = max(z, y), lo = min(z, y)
   switching kind:  I = sign(z - y) * I_law(W, L; vgs = VDD - lo, vds = hi - lo, vsb = lo)
   opposing kind:   I = sign(z - y) * I_law(W, L; vgs = hi,       vds = hi - lo, vsb = VDD - hi)

   C_side dz/dt = -I
   (C_L + C_P + C_M + C_int') dy/dt = ... + I

``I_law`` is the kernel's device law with the fitted constants of the device's
kind, knee, DIBL and body effect included. No calibrated factor scales it,
because the device belongs to neither collapsed side. ``XN1`` is of the
switching kind when ``Y`` falls and of the opposing kind when it rises.
``C_side`` is the node run that the ``int`` plan already makes for a net
charged through the output (``cell_stack_node.sp``, the net driven over its DC
swing with ``Y`` held at mid rail), so no ngspice run is added or removed. It
is 1.51 fF to 1.58 fF over the nine corners. The state starts at the net's DC
level before the edge. ``C_int'`` is ``c_int`` less
``|before - after| * C_side / VDD`` and never below zero, which leaves zero on
both edges of this arc.

The integration window of a point leaves the side net's charge out. A side
device that never conducts then gives the figures of the stage without it to
the last bit, and a point that has not settled at the end of its window is run
again over twice the window, as for any stage.

The table gives the worst ratios of the arc, training and then decision, from
``zirc --jobs 3 lib --cell sg13g2_a21oi_1`` at nine corners on commit 7f0c058
(before) and on commit f91897c (after). The coarse-against-fine check read
0.012 to 0.040 after, as before.

.. list-table::
   :header-rows: 1

   * - corner
     - fall, before
     - fall, after
     - rise, before
     - rise, after
   * - ``typ_1p20V_m40C``
     - 3.27, 2.41
     - 0.45, 0.40
     - 1.67, 1.91
     - 0.73, 0.79
   * - ``typ_1p20V_25C``
     - 3.05, 2.37
     - 0.43, 0.29
     - 1.59, 1.96
     - 0.70, 0.90
   * - ``typ_1p20V_125C``
     - 2.43, 1.80
     - 0.37, 0.18
     - 1.18, 1.84
     - 0.48, 0.96
   * - ``slow_1p08V_m40C``
     - 3.68, 2.88
     - 1.03, 0.64
     - 1.75, 2.23
     - 1.03, 0.88
   * - ``slow_1p08V_25C``
     - 3.59, 2.92
     - 0.59, 0.56
     - 1.69, 2.27
     - 0.83, 0.88
   * - ``slow_1p08V_125C``
     - 3.13, 2.71
     - 0.28, 0.35
     - 1.79, 2.34
     - 0.74, 1.04
   * - ``fast_1p32V_m40C``
     - 2.76, 1.93
     - 0.84, 0.54
     - 1.26, 1.10
     - 0.65, 0.62
   * - ``fast_1p32V_25C``
     - 3.27, 1.46
     - 0.85, 0.60
     - 1.03, 1.16
     - 0.55, 0.72
   * - ``fast_1p32V_125C``
     - 4.07, 1.76
     - 0.62, 0.48
     - 0.83, 1.06
     - 0.44, 0.76

The calibration no longer has to hide the early charge, so the short-circuit
weight of the falling edge at ``typ_1p20V_25C`` went from 1.91 to 1.09. The
arc is written at seven corners, and the default ``B1`` group with it, because
the other two states of ``B1`` are written there as well. A group without
``when`` holds at each point the largest delay and the largest transition over
the pin's side states, each taken on its own, and OpenSTA takes the worst of it
and the conditional groups. The arc stays out at
``slow_1p08V_m40C`` (training 1.03 on both edges) and at ``slow_1p08V_125C``
(decision 1.04 rising), and both stand in ``signoff/pending``. A scoped
``zirc --jobs 3 accuracy --cell sg13g2_a21oi_1`` on commit 4d5fd62 ran the
arc's 74 held-out points at the nine corners. At the seven written corners the
model reads 0.96 at worst (``typ_1p20V_125C``, rising) and the tables 0.85 at
worst at the midpoints.

``tests/test_side_node.py`` runs the cell in ngspice at 18.6 ps into 1 fF
(``typ_1p20V_25C``, commit f91897c) and traces ``net1`` with the kernel's
rates. The table gives delay and 20% to 80% time in ps, ``Y`` over the rail and
``net1`` over its own swing in ngspice.

.. list-table::
   :header-rows: 1

   * - edge of ``Y``
     - ``Y``, ngspice
     - ``Y``, model
     - ``net1``, ngspice
     - ``net1``, model
   * - fall
     - 20.3, 12.6
     - 20.0, 12.5
     - 31.2, 9.8
     - 30.6, 9.7
   * - rise
     - 44.7, 37.9
     - 42.7, 36.3
     - 38.6, 46.2
     - 37.1, 42.4

The 20% to 80% time of the rising ``net1`` is outside the bound (1.65), and
its test fails. The model's ``net1`` ends at 0.80 V against 0.76 V in
ngspice. At 300 ps ngspice charges ``net1`` with about 0.27 uA (its slope
times ``C_side``) at 0.74 V, where the device law gives 0.65 uA. ``XN1`` then
has its source 0.74 V above its body, past the 0.6 V of the device sweeps, so
the law's subthreshold current under body bias is the likely cause, which we
have not checked further. The output is inside the bound on both edges.

Chains
------

An arc of more than one stage (``sg13g2_buf_8``, ``sg13g2_mux2_1``) is split
into one-stage links along its chain from the switch-level analysis
(``stage.links``). Each link runs from its own input net to its own output net
with every other net at its settled level, and its output edge alternates back
from the arc's output. Each link has its own devices, its transfer curve swept
from its own input net, and its own ``C_M`` (deck ``cell_stage.sp``). Each
inner net has a capacitance measured with the next stage's output held, so the
next stage's ``C_M`` is not counted in it. It is measured three times, with
that output at its starting rail, at mid rail and at its final rail
(``flow.jobs.chain.next_levels``), and the kernel interpolates between the
three at the output's level. Each run is kept in ten bins of the net's own
level, from a 400 ps ramp of the net (``flow.jobs.chain.NET_TAU``), so that a
net which joins it through a device part way through its swing is charged at
that level (Stacked links, below).

The links are integrated as one system (``kernel.integrate_chain``). Every
link keeps the single-stage coordinates, so the gate of link ``k + 1`` is
``VDD - y_k`` in its own coordinates whichever way the inner net moves. The
inner net's balance carries ``-C_K,k(y_k+1) * d y_k+1 / dt``, so it is kicked
back by the stage that it drives, and ``-C_B,i * d s_i / dt`` for each stack
node ``s_i`` of that stage (Stacked links, below). The calibration fits the
last link's three parameters. The links before it keep a drive of 1 and no
``C_P``, and take a short-circuit weight measured in DC (below), so each inner
net follows ngspice on its own.

The kick ``C_K`` is measured on its own (``flow.jobs.chain.kick_job``). The
inner net is held at mid rail with the pin at its final level, the next stage's
output is driven over its swing, and the charge into the inner net is taken
against that output's level. It must not be replaced by the next stage's
``C_M``. The device charges are not reciprocal, so the charge that the gate
takes per volt of drain differs from the charge that the drain takes per volt
of gate. At ``typ_1p20V_25C`` the kick of ``sg13g2_buf_8`` is 6.31 fF over the
whole swing against a ``C_M`` of 7.96 fF.

The kick is kept in ten bins of the next output's level, because the gate-drain
charge is far from linear near the rails. At ``typ_1p20V_125C`` it is 5.99 fF
from 20% to 80% of the swing and 7.6 fF to 7.8 fF in the last tenth, against
6.31 fF over the whole swing. The bins come from the charge during the ramp,
scaled to the whole charge with the settling tail, and the kernel interpolates
them at the next output's level.

The kick sets the slew at slow inputs into light loads. Both stages then stay
near their transfer curves until ``X`` switches, and ``net1`` stalls near the
second stage's threshold while the first stage's current goes into the kick,
so the output slope is the first stage's current over ``C_K``. Each link's
measured curve lies within 0.1 mV of one DC sweep of the whole cell from ``A``
with ``net1`` and ``X`` probed, so the curves are not the cause. The table
gives ``sg13g2_buf_8`` at 2507 ps into 1 fF (``typ_1p20V_25C``), with every
factor at 1 for the first three model columns.

.. list-table::
   :header-rows: 1

   * - edge of ``X``
     - ngspice delay, slew
     - ``C_K = C_M``
     - whole-swing ``C_K``
     - ``C_K`` in bins
     - calibrated
   * - rise
     - 332.1 ps, 78.9 ps
     - 341.1 ps, 93.9 ps
     - 329.4 ps, 82.5 ps
     - 328.4 ps, 80.6 ps
     - 331.2 ps, 81.0 ps
   * - fall
     - 309.8 ps, 79.5 ps
     - 315.6 ps, 99.1 ps
     - 304.3 ps, 86.0 ps
     - 306.4 ps, 84.1 ps
     - 311.9 ps, 84.4 ps

The ``C_K = C_M`` column is from the run of commit 45e1c1d and the others from
``scripts/chain_kick.py table`` on commit 68fd3a0, with the inner net's
capacitance in bins. The falling output at slow inputs into light loads is
still 6% slow, and the model's response agrees with ngspice's. With 1 fF added
from ``net1`` to ``X`` in both (as inner-net capacitance, kick and ``C_M``),
the slew grows by 8.7% against 9.1% in ngspice, and by 8.4% against 8.7% on
the rising output (commit e8d3b1e). At
``typ_1p20V_125C`` the first stage's current near the stall, measured in
ngspice with ``net1`` held at the second stage's threshold and ``A`` 10 mV to
100 mV past its own level there, is 1.5% to 3% above the model's, which
accounts for about 1% of slew (``scripts/chain_kick.py stall``).

The larger part of the rest was the capacitance of ``net1`` before ``X``
moves. We ran the cell in ngspice at 2507 ps into 1 fF (``typ_1p20V_25C``,
``A`` falling) with ``net1`` split by a 0 V source between the first stage's
drains and the second stage's gates, and took small-signal capacitances and the
first stage's DC current at the (``A``, ``net1``, ``X``) of that run, from
``X`` at 90% to 10% of its swing. These runs used scratch decks on commit
98571d1 that are not kept in the tree. On the ngspice trajectory the model's
terms hold, except the first stage's current.

.. list-table::
   :header-rows: 1

   * - term at ``X`` = 50%
     - ngspice
     - model
   * - kick ``C_K``
     - 6.03 fF
     - 6.09 fF
   * - ``net1`` capacitance with ``X`` held
     - 21.98 fF
     - 22.12 fF
   * - first stage's DC current
     - 71.5 uA
     - 69.1 uA
   * - ``X`` slew with ngspice's ``net1`` driving the second stage
     - 79.5 ps
     - 78.4 ps

The current is 3.1% to 3.6% above the model's along the trajectory, and 2% to
3.7% over ``A`` from 200 mV before to 20 mV past the first stage's switching
point with ``net1`` held from 0.55 V to 0.7 V. The two stages agree with
ngspice on their own, but the closed loop is sensitive to what happens before
``X`` moves. While ``net1`` climbs to the second stage's switching point, ``X``
still stands at ``VDD`` and the second stage's gate takes 0.7 fF to 1.3 fF
more than with ``X`` at mid rail (22.2 fF to 23.3 fF against 21.1 fF to
22.2 fF for ``net1`` from 0 V to 0.65 V). With the mid-rail figure ``net1``
arrived early, with ``A`` less far past the first stage's switching point, so
the first stage's current when ``net1`` stalls was low and ``X`` slow. The
first stage regulates itself in the same way, so a first stage 3.3% stronger
gives only 1.2% less slew. We integrated the two-stage balance with scipy
and replaced the model's terms by ngspice's small-signal ones, every factor at
1.

.. list-table::
   :header-rows: 1

   * - terms
     - delay
     - slew
   * - model, one row of ``net1`` capacitance
     - 306.5 ps
     - 84.08 ps
   * - ``net1`` capacitance at three levels of ``X``
     - 313.1 ps
     - 82.77 ps
   * - ``net1`` capacitance over a grid of ``net1`` and ``X``
     - 312.7 ps
     - 82.59 ps
   * - and the kick over the same grid
     - 313.3 ps
     - 81.82 ps
   * - and the first stage 3.3% stronger
     - 307.1 ps
     - 80.81 ps
   * - ngspice
     - 309.8 ps
     - 79.52 ps

Of the 4.6 ps of excess slew, the ``net1`` capacitance with ``X`` at its
starting rail takes 1.5 ps, the kick at the level of ``net1`` 0.8 ps and the
first stage's current 1.0 ps. The last 1.3 ps is not assigned. The three levels
of the inner net's capacitance and the first stage's current near its switching
point are now measured, and the kick at the level of ``net1`` was found to be
small (below).

With the bins and no factor on the first link, ``net1`` at 18.6 ps
(``typ_1p20V_25C``, ``A`` rising) has a delay of 26.65 ps against 27.40 ps and
a 20% to 80% time of 31.05 ps against 32.30 ps into 1 fF, and 27.28 ps against
27.99 ps and 21.19 ps against 21.74 ps into 187 fF (commit 68fd3a0). With the
measured short-circuit weight on the first link (commit 5656efc) these are
27.24 ps and 31.44 ps into 1 fF, and 27.72 ps and 21.57 ps into 187 fF.

The worst ratios of ``sg13g2_buf_8`` moved as below with the three levels
(``zirc --jobs 4 lib --cell sg13g2_buf_8`` on commit 98571d1 and on commit
f4d4589). Each cell gives training, then decision.

.. list-table::
   :header-rows: 1

   * - corner
     - fall, before
     - fall, after
     - rise, before
     - rise, after
   * - ``typ_1p20V_m40C``
     - 0.91, 0.36
     - 0.62, 0.50
     - 0.45, 0.15
     - 0.19, 0.14
   * - ``typ_1p20V_25C``
     - 1.21, 0.76
     - 0.75, 0.72
     - 0.55, 0.33
     - 0.29, 0.21
   * - ``typ_1p20V_125C``
     - 1.21, 1.08
     - 0.87, 0.79
     - 0.55, 0.53
     - 0.35, 0.38
   * - ``slow_1p08V_m40C``
     - 0.39, 0.20
     - 0.36, 0.15
     - 0.64, 0.72
     - 0.58, 0.67
   * - ``slow_1p08V_25C``
     - 0.42, 0.17
     - 0.36, 0.14
     - 0.18, 0.51
     - 0.14, 0.44
   * - ``slow_1p08V_125C``
     - 1.28, 0.52
     - 0.80, 1.11
     - 0.67, 0.23
     - 0.38, 0.28
   * - ``fast_1p32V_m40C``
     - 1.11, 1.05
     - 0.74, 0.67
     - 0.55, 0.49
     - 0.35, 0.25
   * - ``fast_1p32V_25C``
     - 1.06, 1.03
     - 0.76, 0.67
     - 0.52, 0.52
     - 0.34, 0.31
   * - ``fast_1p32V_125C``
     - 0.93, 0.91
     - 0.78, 0.66
     - 0.63, 0.55
     - 0.51, 0.40

With the three levels the cell missed only at ``slow_1p08V_125C``. There the
falling output came out 4% slow at slow inputs into 1 fF, and the calibration
pulled it in with a short-circuit weight of 1.91, which made the delay at
18.6 ps into 1 fF, a decision point, 71.5 ps against 75.6 ps.

The current of a stage before the last is now measured near its switching
point (``drive.drive_job``). The stage's output net is held where the next
stage's output stands at 80%, 50% and 20% of the rail, read from the next
stage's transfer curve, and its input is swept from 10 mV to 100 mV past its
own curve in the direction of the edge, with the pin where it stands for that
curve. This is where an inner net stalls under a slow input. The table gives
ngspice's current over the model's for the first stage of ``sg13g2_buf_8``,
with ``net1`` held where ``X`` is at mid rail and ``A`` 10 mV and 100 mV past
(``scripts/chain_kick.py stall`` on commit 2b312f6).

.. list-table::
   :header-rows: 1

   * - corner
     - ``A`` falling
     - ``A`` rising
   * - ``typ_1p20V_25C``
     - 1.026, 1.032
     - 1.023, 1.004
   * - ``slow_1p08V_125C``
     - 1.036, 1.052
     - 1.028, 0.996
   * - ``slow_1p08V_m40C``
     - 0.929, 1.003
     - 0.908, 0.876
   * - ``fast_1p32V_m40C``
     - 1.027, 1.033
     - 1.025, 1.016

We first scaled both sides of the stage by the least-squares ratio. That also
changes the stage's full drive at fast inputs, which the device fit already
holds, and at ``slow_1p08V_m40C`` with ``A`` rising (0.875) the delay at
18.6 ps into 1 fF became 71.0 ps against 67.5 ps, a decision ratio of 1.03
(an uncommitted variant of commit 5656efc). The measured term is therefore a
short-circuit weight, which acts on the opposing device alone. That device
conducts only near the switching point, and the input offsets follow the
weight, so the full drive and the transfer curve are kept. Every stage before
the last takes the weight at which the least-squares ratio of measured to
model current over the held points is 1 (``drive.weight``). The build stops if
the weight is outside 0.25 to 4, the calibration's own range, or if a held
point does not carry current the way of the edge.

The table gives the weights of the first stage of ``sg13g2_buf_8`` and its
worst ratios (training, then decision) before, on commit f4d4589, and after,
on commit 5656efc, from ``zirc --jobs 4 lib --cell sg13g2_buf_8``.

.. list-table::
   :header-rows: 1

   * - corner
     - weight, fall
     - weight, rise
     - fall, before
     - fall, after
     - rise, before
     - rise, after
   * - ``typ_1p20V_m40C``
     - 1.068
     - 1.015
     - 0.62, 0.50
     - 0.54, 0.24
     - 0.19, 0.14
     - 0.19, 0.13
   * - ``typ_1p20V_25C``
     - 1.085
     - 1.020
     - 0.75, 0.72
     - 0.70, 0.59
     - 0.29, 0.21
     - 0.28, 0.20
   * - ``typ_1p20V_125C``
     - 1.073
     - 1.036
     - 0.87, 0.79
     - 0.90, 0.65
     - 0.35, 0.38
     - 0.29, 0.34
   * - ``slow_1p08V_m40C``
     - 0.973
     - 0.696
     - 0.36, 0.15
     - 0.38, 0.18
     - 0.58, 0.67
     - 0.15, 0.25
   * - ``slow_1p08V_25C``
     - 1.119
     - 0.963
     - 0.36, 0.14
     - 0.24, 0.15
     - 0.14, 0.44
     - 0.13, 0.39
   * - ``slow_1p08V_125C``
     - 1.145
     - 1.008
     - 0.80, 1.11
     - 0.82, 0.29
     - 0.38, 0.28
     - 0.38, 0.26
   * - ``fast_1p32V_m40C``
     - 1.086
     - 1.041
     - 0.74, 0.67
     - 0.66, 0.61
     - 0.35, 0.25
     - 0.26, 0.25
   * - ``fast_1p32V_25C``
     - 1.080
     - 1.035
     - 0.76, 0.67
     - 0.69, 0.63
     - 0.34, 0.31
     - 0.26, 0.29
   * - ``fast_1p32V_125C``
     - 1.089
     - 1.068
     - 0.78, 0.66
     - 0.61, 0.53
     - 0.51, 0.40
     - 0.30, 0.29

The cell now passes at all nine corners. The falling output at slow inputs
into light loads is still slow after the calibration, by 3.4% at
``typ_1p20V_25C`` (82.2 ps against 79.5 ps at 2507 ps into 1 fF) and by 4.1%
at ``slow_1p08V_125C`` (105.8 ps against 101.6 ps), which are training ratios
of 0.66 and 0.82.

We measured the kick at other levels of ``net1`` with the kick deck and
``net1`` held from 0.45 V to 0.75 V in place of mid rail (``typ_1p20V_25C``,
``A`` falling, scratch copies of ``runs.kick_job`` on commit 5656efc). From
0.55 V to 0.65 V, where ``net1`` stands while ``X`` moves, the bins from 20% to
80% of the swing of ``X`` change by less than 1% (6.03 fF to 6.16 fF at
0.55 V and 6.03 fF to 6.15 fF at 0.65 V). Only the bins of the first and last
tenth move, by 0.2 fF to 0.4 fF. The kick is therefore kept at one held level,
and the rest of the slow output is not assigned. It is inside the bound at
every held-out point (0.80 at worst, ``make accuracy`` on commit 6d10c08), so
it stands in no pending row.

Stacked links
-------------

A link with stack nodes inside a chain takes its stack terms as a one-stage
arc does, from the same node, injection and coupling decks. The link's own
input net is driven on ``in`` and its output net is held on ``out``, the arc's
pin is held at its final level, and every other internal net is held at its
level. The held levels of a link are taken with its output net at mid rail in
place of the arc's output (``flow.jobs.levels.link_levels_job``). The link's
``C_M`` comes from the coupling deck with the internal nets held, in place of
its stage coupling. In ``sg13g2_mux2_1`` these are the first stage of the data
arcs (``A0`` through ``net1`` and ``net4``, ``A1`` through ``net3`` and
``net5``), the first stage of the select arc with ``A0=0, A1=1`` and the ``Sb``
stage of the select arc with ``A0=1, A1=0``. The select devices stand at the
rails, so their ``C_M`` is zero and all their coupling goes into the stack
nodes as injection. A link before the last measures no other moving net,
because the capacitance of its output net already holds them.

A stage sees only the channel-connected group of its own output. The other
stages of a chain meet it at the rails, and a stack collapsed through ``VDD``
took in ``Sb`` and ``X``. The capacitance of an inner net is measured with the
stack nodes of the stages on both sides of it held at their levels after the
edge. Left free, ``net3`` and ``net4`` follow ``net6`` through conducting
devices and add 1.22 fF to the 5.86 fF of ``net6`` in the select arc (``A0=0,
A1=1``, ``typ_1p20V_25C``), charge that the model already carries in its own
stack nodes.

The stack nodes of the next stage also take charge from the inner net, which is
their gate, and the model did not give it back. In the select arc with ``A0=1,
A1=0`` the ``Sb`` stage has ``net1`` (``d``) and ``net5`` (``od``), which
follow ``Sb`` through its devices. At ``fast_1p32V_m40C`` with ``S`` falling,
``Sb`` at 0.66 V and ``net6`` held at ``VDD``, the small-signal capacitance of
``Sb`` is 4.60 fF with the two nodes free and 4.12 fF with them held, against
the model's 4.11 fF (AC runs of scratch decks, not kept in the tree, against
the bins of commit 5656efc). With the
measured weights and no such charge, ``Sb`` reached mid rail 19 ps early at
2507 ps into 1 fF, and the calibration hid it with a short-circuit weight of
0.21 on the last stage, which made the delay at 18.6 ps into 1 fF 80.6 ps
against 75.9 ps (decision ratio 1.24).

Each stack node of the next stage is now driven over its swing with the inner
net and the next stage's output held at mid rail, the pin at its final level
and the other stack nodes held (``flow.jobs.chain.back_jobs``). The charge
into the inner net per volt is ``C_B``, and the inner net's balance carries
``-C_B,i * d s_i / dt`` with the node's own state ``s_i`` in the kernel. An
opposing node is kept from its own rail, so its ``C_B`` changes sign. At
``typ_1p20V_25C`` with ``X`` falling, ``C_B`` is 0.50 fF for ``net1`` and
0.47 fF for ``net5``, against injections of 0.55 fF and 0.61 fF the other way.
We tried the injections in place of ``C_B`` first, and the select arc at
``fast_1p32V_m40C`` with ``X`` rising then missed its decision sample (1.04)
with the calibration's weight at its limit of 4. Measuring ``Sb`` with the two
nodes free instead made its 20% to 80% time 18.1 ps against 16.0 ps at 18.6 ps
into 1 fF (``typ_1p20V_25C``, ``X`` falling), because they do not follow a fast
edge. Both were uncommitted variants of commit 5656efc. The table gives the
nets of that arc at ``fast_1p32V_m40C`` with ``X`` rising, 2507 ps into 1 fF,
every factor of the last stage at 1, as delay and 20% to 80% time in ps.

.. list-table::
   :header-rows: 1

   * - model
     - ``Sb``
     - ``net6``
     - ``X``
   * - ngspice
     - 115.2, 277.2
     - 200.8, 68.6
     - 223.3, 18.0
   * - no charge from the stack nodes
     - 96.3, 267.3
     - 182.7, 65.7
     - 204.3, 17.1
   * - ``Sb`` measured with the nodes free
     - 110.5, 281.3
     - 198.1, 66.8
     - 219.8, 17.2
   * - ``C_B`` (commit 5656efc)
     - 110.1, 304.3
     - 203.5, 74.3
     - 226.3, 18.5

With ``C_B`` the 20% to 80% time of ``Sb`` at 18.6 ps into 1 fF is 16.1 ps
against 16.0 ps (``typ_1p20V_25C``) and 15.6 ps against 15.9 ps
(``fast_1p32V_m40C``). At slow inputs it is 10% slow, and the delays are right.

``sg13g2_mux2_1`` is in ``make lib`` at nine corners. The select arcs pass
their decision samples (0.21 to 0.92) and their training points everywhere but
``slow_1p08V_m40C``, where both miss (1.02 and 1.16 at the slowest slew into
1 fF, and 1.01 on the decision sample), so the cell is left out of that
corner's Liberty. The data arcs are left out at every corner (run of commit
68fd3a0). With the inner net's capacitance at three levels of the next output
(commit f4d4589, ``zirc --jobs 4 lib --cell sg13g2_mux2_1`` at
``slow_1p08V_m40C`` and ``typ_1p20V_25C``), the select arc with ``A0=0, A1=1``
rising reads 0.99 in training at ``slow_1p08V_m40C`` and the other select arc
falling 1.17 in training and 1.01 on the decision sample, so the cell stays
out there. The data arcs grew worse by up to 0.15 (``A0`` with ``A1=0``
falling, 1.37 to 1.52 in training at ``typ_1p20V_25C``).

With the measured weights and ``C_B`` (commit 5656efc, ``zirc --jobs 4 lib
--cell sg13g2_mux2_1`` at nine corners) every select arc passes at every
corner, from 0.17 to 0.65. The table gives training, then decision, at the
corners that were also run on commit 2b312f6.

.. list-table::
   :header-rows: 1

   * - arc and edge of ``X``
     - ``slow_1p08V_m40C``
     - ``typ_1p20V_25C``
     - ``fast_1p32V_m40C``
   * - ``S_A00_A11`` fall, before
     - 0.43, 0.32
     - 0.32, 0.33
     - 0.33, 0.28
   * - ``S_A00_A11`` fall, after
     - 0.17, 0.45
     - 0.34, 0.23
     - 0.36, 0.28
   * - ``S_A00_A11`` rise, before
     - 0.99, 0.81
     - 0.37, 0.26
     - 0.20, 0.22
   * - ``S_A00_A11`` rise, after
     - 0.24, 0.51
     - 0.32, 0.24
     - 0.22, 0.23
   * - ``S_A01_A10`` fall, before
     - 1.17, 1.01
     - 0.59, 0.43
     - 0.64, 0.47
   * - ``S_A01_A10`` fall, after
     - 0.26, 0.39
     - 0.29, 0.40
     - 0.41, 0.56
   * - ``S_A01_A10`` rise, before
     - 0.99, 0.84
     - 0.80, 0.75
     - 0.82, 0.88
   * - ``S_A01_A10`` rise, after
     - 0.41, 0.35
     - 0.37, 0.51
     - 0.37, 0.62

The data arcs change only through the weight of their first stage. At
``fast_1p32V_m40C`` ``A0`` with ``A1=0`` now passes (0.84 and 0.94 falling,
0.26 and 0.35 rising, against 0.85 and 1.79, 0.39 and 1.06). The worst change
the other way is ``A0`` with ``A1=1`` rising, whose decision ratio went from
1.24 to 1.44 at ``slow_1p08V_m40C`` and from 1.22 to 1.42 at
``typ_1p20V_25C``.

In ``make lib`` of commit 8d53b19 five data arcs pass their training points and
decision sample and are written, with little margin on one of the two: ``A0``
with ``A1=0`` and ``A1`` with ``A0=0`` at ``fast_1p32V_m40C`` (0.94 and 0.95 in
training), and ``A0`` with ``A1=0`` (0.99 in training), ``A0`` with ``A1=1`` and
``A1`` with ``A0=1`` (0.92 and 0.91 on the decision sample) at
``typ_1p20V_125C``. The other 31 are left out.

Their miss comes from the internal node of the branch that is not selected.
With ``A1=0`` and ``A0`` falling, ``net5`` sits at 0.19 V behind the ``A1``
device and joins ``net6`` only when ``net6`` passes about 0.6 V, near the
switching point of ``X``. ``A1=1`` with ``A0`` rising is the same with
``net3``, which sits at 1.03 V. In the other state of each edge the node joins
``net6`` from the start of the swing. With ``net5`` in the fixed capacitance of
``net6``, 18.6 ps into 1 fF (``typ_1p20V_25C``, every factor at 1) gave ``net6``
a delay of 68.1 ps against 55.9 ps and ``X`` a slew of 23.1 ps against 28.2 ps.

The bins of the inner net's capacitance place the charge of ``net5`` at the
level where it joins, but ``net5`` lags ``net6`` through its device, so the
bins depend on the ramp that measures them. The table gives the bins of
``net6`` in its stage's coordinates (``VDD`` at the right) for that edge at
``typ_1p20V_25C``, in fF.

.. list-table::
   :header-rows: 1

   * - ramp
     - 0 to 0.6 V of ``net6``'s stage level
     - 0.6 V to 1.2 V
   * - 20 ps
     - 9.45, 9.00, 8.12, 7.53, 7.16
     - 6.84, 6.57, 6.54, 6.57, 6.46
   * - 100 ps
     - 8.88, 10.21, 10.36, 8.56, 7.00
     - 6.14, 5.79, 5.75, 5.77, 5.78
   * - 400 ps
     - 8.25, 8.18, 8.35, 10.94, 9.17
     - 6.48, 5.74, 5.68, 5.70, 5.72

With the 400 ps bins, every factor at 1, ``net6`` comes out at 57.7 ps against
55.9 ps and ``X`` at 94.7 ps and 26.3 ps against 94.6 ps and 28.2 ps. On the
six decision points that the sample held before, the data arcs' worst ratios
fell from 1.48 to 2.80 (scalar capacitance) to 0.13 to 1.31. The output slew at
slow inputs into light loads is still up to 13% slow (2.62 at
``slow_1p08V_m40C``), where ``net6`` moves slowly and ``net5`` follows it more
closely than in any ramp of the bins. Such a node needs its own
state with its device in the chain kernel.

The node is now that state, as ``net1`` of ``sg13g2_a21oi_1`` is in a
one-stage arc (Side nets, above). Each of the four data arcs has one side net
on its first link (``net5`` behind ``XP4`` and ``net3`` behind ``XN3`` from
``A0``, ``net4`` behind ``XP2`` and ``net1`` behind ``XN1`` from ``A1``). The
chain kernel keeps it after the stage blocks and before the RC tail, its device
in a ninth row of the link's devices and its capacitance and kind in the
link's ``caps``, and adds the device's current to ``net6``'s balance. The first
link measures the side net's capacitance over its swing, and the ``net6`` runs
hold it at its level after the edge, so its charge is no longer in the bins.
With the side net held, the bins of ``net6`` agree to 0.01 fF on their mean
and 0.26 fF in any bin between the 20 ps and 400 ps ramps, so the data arcs'
``net6`` runs take the 20 ps ramp. ``sg13g2_buf_8`` and the select arcs keep
the 400 ps one. A chain whose side device is held off gives the figures of the
chain without it, bit for bit (``tests/test_side_chain.py``).

The data arcs now pass their training points and decision samples at eight
corners (0.76 at worst) and are written there, each pin with its default arc.
At ``fast_1p32V_m40C`` all four still miss at 2507 ps into 1 fF, where ``X``
comes out 5.3% to 6.4% fast (1.07 to 1.28). Before the change two of them
passed there (0.94 and 0.95), so that corner lost them (``zirc lib`` of the
merge of branch ``sideb``, 2026-12-21, and ``signoff/pending``). At 18.6 ps into
1 fF (``typ_1p20V_25C``) ``net6`` and ``X`` meet the bound on both edges, and
``net5``'s own 20% to 80% time misses on the edge where it stops short of its
DC level (``todo:model/side-node``).

Accuracy
--------

The reference is ngspice of the kit's schematic SPICE netlists of the cells,
which carry no wiring parasitics of the layout, and the tables and pin
capacitances describe those netlists. Against the cells' extracted layouts
both the delays and the pin capacitances miss the bound of 5% or 2 ps, and no
check of the project compares with the layouts.

Every table point is an edge from the settled DC state. An edge that follows
the opposite edge within a few nanoseconds finds the floating nets of the
unselected branch of ``sg13g2_mux2_1`` and of the stack of ``sg13g2_nand3_1``
away from their DC levels, and its output transition then misses the bound,
worst on ``X`` of ``sg13g2_mux2_1`` from ``A0`` and ``A1`` with slow inputs
into light loads. The delays stay inside the bound.

Every arc-edge has 49 shipped grid points. Eleven of them train the stage, and
the other 38 and the 36 geometric midpoints of the grid's intervals are held
out. Two fixed samples of six held-out points are taken from these, disjoint
from each other and from training. All sets are listed in
``zirc/flow/sample.py``. No calibration reads a held-out point, but the
held-out points were read when the device law gained its knee and DIBL terms,
and some of them when the stack form was chosen (above), so they are not blind
to those choices.

.. list-table::
   :header-rows: 1

   * - set
     - points
     - read by
   * - training (``TRAINING``)
     - 11 grid points
     - the calibration in ``zirc lib``
   * - decision sample (``DECISION_SAMPLE``)
     - 8 held-out points
     - ``zirc lib``, to choose the written arcs
   * - CI sample (``CI_SAMPLE``)
     - 6 held-out points
     - ``zirc bench heldout`` under signoff (rows ``heldout_CELL``)
   * - all held-out points
     - 74 points
     - ``make accuracy``

``zirc lib`` leaves out of the Liberty any arc whose worst ratio on the
decision sample or at its training points exceeds 1.0. The model records hold
both as ``decision_worst_ratio`` and ``training_worst_ratio``. A fit that
misses its own training point misses there in the tables too, and signoff
``arcs`` checks grid points. The decision sample holds the fastest slew into
the smallest load, where the Miller term matters most, the two neighbours of
the slowest slew into the largest load, which is a training point, and two
points of slow inputs into light loads (grid (6, 1) and the midpoint of the
last slew interval and the first load interval), where a chain's inner net
sets its output slew. Before those two points and the training rule, a run of
six cells failed signoff ``arcs`` at five items there (design review note,
T15).

The CI sample is read by no decision, so the gate can fail on an arc that
``zirc lib`` wrote. The bench runs it with signoff's header on the written arcs
that the corner's manifest lists, and fails when it compares no point. The
sample holds the midpoint of the first interval of both axes, next to the fast
corner, one midpoint in the last interval of both axes, and four grid points
elsewhere.

``make accuracy`` runs all 74 held-out points of every arc-edge against fresh
ngspice and writes ``reports/accuracy/heldout.md``. It also reads the corner's
written Liberty back and interpolates its tables at the same points with the
bilinear lookup, as OpenSTA does, so the report gives the table's error beside
the model's, at the grid points and at the midpoints. Note that the table
refinement does not check the centre of a cell, where both axes are off the
grid, so the midpoint column can exceed the model's own error (finding T10 of
the Design review note).
