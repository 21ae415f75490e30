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

``C_M`` is measured: an ngspice run of the cell with the output held at mid
rail and a 20 ps input ramp, less the quasi-static conduction current at each
input voltage, integrated over the swing.

Calibrated and measured terms
-----------------------------

.. list-table::
   :header-rows: 1

   * - term
     - source
   * - alpha-power devices
     - DC sweeps per corner (``reports/devices.md``)
   * - ``C_M``
     - ngspice run with the output held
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
moves. Their capacitance and starting voltage come from ngspice: the DC
operating point before and after the edge and the small-signal capacitance of
each node at 1 GHz, the smaller of the two states. Internal nodes that move but
are not next to a pin device (a node that the output drags through a fully-on
device) add their charge to the load.

This goes beyond the plan, which collapses the whole stack into one device. On
``typ_1p20V_25C`` the plain collapse left held-out ratios up to 14 on the three
stacked cells, and the mean of the two states' node capacitance up to 6, where
the form above reaches 0.2 to 3.3 over nine corners. These choices were made while reading the CI
sample at that corner, so those points are not blind to them. The three cells
still miss at their fastest slew and smallest load and stay out of the Liberty
(``signoff/pending``).

Accuracy
--------

Training, the CI sample and the full held-out sets are listed in
``zirc/model/sample.py``. ``zirc lib`` runs the CI sample and leaves out of the
Liberty any arc whose worst ratio passes 1.0; ``signoff`` runs the same sample
again through ``zirc bench heldout`` with its own model files. ``make
accuracy`` runs all 74 held-out points of every arc-edge and writes
``reports/accuracy/heldout.md``.
