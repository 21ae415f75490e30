Nets
====

The nets half starts from the wire data of the kit's tech LEF. ``zirc nets``
builds every test net as an RC tree in memory (``zirc/nets/generate.py``, fixed
seed) and writes each one as detailed SPEF, reduced SPEF and a small Verilog
netlist into ``tests/cases/nets/``, where ``README.md`` lists every net with
its sinks, wire length, R, C and pi. Later reference decks are built from the trees in
memory, never from the written SPEF (finding R4 of the Design review note).

Wire R and C
------------

``zirc/nets/wires.py`` reads the tech LEF and gives per-length R and C at any
width from the minimum up, ``R = RPERSQ / WIDTH`` and
``C = CPERSQDIST * WIDTH + 2 * EDGECAPACITANCE``. A via stack has the
``RESISTANCE`` of every cut layer that it passes. At minimum width:

.. list-table::
   :header-rows: 1

   * - layer
     - width (um)
     - R (ohm/um)
     - C (fF/um)
     - cut above
     - via (ohm)
   * - Metal1
     - 0.16
     - 0.84375
     - 0.06878
     - Via1
     - 20
   * - Metal2
     - 0.20
     - 0.515
     - 0.09302
     - Via2
     - 20
   * - Metal3
     - 0.20
     - 0.515
     - 0.09200
     - Via3
     - 20
   * - Metal4
     - 0.20
     - 0.515
     - 0.09179
     - Via4
     - 20
   * - Metal5
     - 0.20
     - 0.515
     - 0.08883
     - TopVia1
     - 4
   * - TopMetal1
     - 1.64
     - 0.01280
     - 0.11085
     -
     -

The LEF's commented ``#RESISTANCE`` on ``Via3`` is not read.

Families
--------

There are 15 lines (Metal1, Metal2 and Metal5 at 50 um to 2000 um), 7 ladders
(tapered and stepped widths, and via stacks every 100 um) and 10 trees (2 to 8
sinks, balanced and unbalanced, 704 um to 1500 um of wire). The driver of
every net is ``sg13g2_inv_2`` output ``Y``, and every sink is an input pin of
one of the six cells, with its capacitance from the Zirc Liberty of
``typ_1p20V_25C`` or, for a cell that Liberty leaves out, from its model
record.

Each wire is cut into equal pi sections, as few as keep the first three
moments of the driving-point admittance within 0.1% of the distributed net's
(``zirc/nets/moments.py``). The second moment of a ladder of ``N`` equal pi
sections is short by exactly ``1 / (4 N^2)`` whatever R and C are, so every
uniform line has 16 sections. The count is searched once per net on the
moments seen from the driver, so on a ladder whose via resistance dominates,
each 100 um run gets one section. The rule does not bound the waveform at a
sink.

SPEF and OpenSTA
----------------

``zirc/nets/spef.py`` writes ``*R_UNIT 1 OHM``, ``*C_UNIT 1 FF`` and
``*T_UNIT 1 NS``, one ``*D_NET`` whose total is the wire capacitance, pins as
``instance:pin`` with their capacitance under ``*L``, and wire nodes as
``net:k``. Its reader takes the project's own files back into trees and fails
on a garbled number, an unknown unit, a floating node, a resistor island, a
loop or a missing ``*D_NET``.

``zirc sta read`` runs OpenSTA on each SPEF with its Verilog, once for each
corner's Liberty, from the Tcl templates in ``zirc/sta/templates/``, and fails
on any line that holds ``Warning`` or ``Error``. A reduced SPEF is read with
the Tcl beside it (see below), and a reduced SPEF without its Tcl fails the
run. The nine Liberty files cannot share one OpenSTA run. The arcs that each corner leaves out differ, so the
later files raise ``Warning 1111``, and with one scene per Liberty the
reduction took its pin capacitances from the first file read (93.38 fF in
place of 93.02 fF). A sink whose cell a corner's Liberty leaves out is linked
as a black box with ``Warning 198``. ``tests/test_sta.py`` marks such a pair
as an expected failure naming the cell and corner. Since commit d1f9f83 every
corner's Liberty holds all six cells, so no pair is marked.

OpenSTA has no command that prints a net's resistance. ``zirc sta hand-check``
reads the wire and pin capacitance of the net and the Elmore delay from the
driver pin to the sink, and takes the resistance of a uniform line of equal pi
sections as that delay over half the wire capacitance plus the pin's. The
generator's 1000 um of Metal2 reads back as 515.0 ohm and 93.02 fF at
``typ_1p20V_25C``, against 515 ohm and 93 fF by hand (run of commit ca48535).
The ``spef_kilohm`` fault writes the resistances in kilohms under
``*R_UNIT 1 OHM``, and the hand check then reads 0.515 ohm and misses.

Pi model and reduced SPEF
-------------------------

``zirc/nets/pi.py`` takes the moments ``y1``, ``y2`` and ``y3`` of the
driving-point admittance from one traversal of the tree and forms the pi of
O'Brien and Savarino, ``C_far = y2^2 / y3``, ``C_near = y1 - C_far`` and
``R_pi = -y3^2 / y2^3``. The code names the two capacitances ``C_near`` and
``C_far`` everywhere. Only ``zirc/nets/spef.py`` maps them to SPEF, with
``C_near`` as ``C2`` (the first value of ``*C2_R1_C1``) and ``C_far`` as ``C1``
(finding R3).

``zirc nets`` writes ``NAME.reduced.spef`` beside each detailed file from the
tree in memory. It holds one ``*R_NET`` with ``*DRIVER``, ``*CELL``,
``*C2_R1_C1`` and, under ``*LOADS``, one ``*RC`` per sink with the Elmore delay
from the driver pin to that sink in ns. There is no ``*CONN`` section, because
OpenSTA's grammar does not take one in an ``*R_NET``. The total of the
``*R_NET`` line is ``C_near + C_far``.

Both the pi and the Elmore delays include the sink pin capacitances, and the
header says ``PIN_CAP INPUT_ONLY``. We found that OpenSTA 3.1 takes the
``*C2_R1_C1`` values as the whole load of the driver and adds no pin
capacitance to them, while for a detailed net it adds the Liberty pin
capacitance before its own reduction. With the pi of the wire alone, 2000 um
of Metal1 gave a driver delay of 145.5 ps (Ceff 92.7 fF) against 148.4 ps
(94.9 fF) from the detailed SPEF. With the pins included, the two files give
the same delay.

Because the pins are in the pi, the reduced SPEF is written per corner, with
the ``capacitance`` of each sink pin in that corner's Zirc Liberty. That is
the figure OpenSTA adds to a detailed net when it reads the same Liberty, and
it equals the model record's whole-swing pin charge over ``VDD``. Before, every
reduced file carried the pins of ``typ_1p20V_25C``, which the tree in memory
and the detailed SPEF keep. The pins of ``tree_unbalanced_8`` add up to
37.66 fF at ``typ_1p20V_25C``, 35.57 fF at ``slow_1p08V_125C`` and 39.89 fF
at ``fast_1p32V_m40C``.

.. list-table::
   :header-rows: 1

   * - corner
     - reduced SPEF and Tcl
   * - ``typ_1p20V_25C``
     - ``tests/cases/nets/FAMILY/NAME.reduced.spef`` and ``NAME.reduced.tcl``,
       committed
   * - every other corner
     - ``build/nets/CORNER/FAMILY/NAME.reduced.spef`` and ``NAME.reduced.tcl``,
       with a copy of ``NAME.v``

``zirc nets`` writes all of them and needs the Liberty of every corner. It
names any that is missing and writes nothing. ``--built`` moves the other
corners out of ``build/nets``. ``generate.reduced_file`` gives the reduced
SPEF of a net at a corner, ``generate.write_corner`` writes one, and
``spef.tcl_path`` gives the Tcl of a reduced SPEF. ``tests/test_spef.py``
regenerates every committed file under ``tests/cases/nets`` from
``build/lib`` and compares, so a rebuilt Liberty with other pins fails there
until ``zirc nets`` runs and the files are committed.

Every committed net reduces. Over the 32 nets the pi's first three moments
match the net's within 7e-16 in memory and 1.5e-11 as written with 12 digits.
No RC tree with positive elements can give a negative element, because its
moments are sums over positive residues and Cauchy-Schwarz gives
``y2^2 <= y1 y3``. One resistor into one capacitor is the limit, with
``C_near`` of exactly zero. The guard is still kept for garbled input. A
``C_near`` below ``-1e-12 y1``, or moments without ``y1 > 0``, ``y2 < 0`` and
``y3 > 0``, make ``zirc nets`` print the net and the reason and write its
detailed SPEF alone.

For a uniform line of total R and C the pi is ``C/6``, ``12R/25`` and ``5C/6``.
The generator's 16-section ladder gives ``C_near`` 0.98% high, ``C_far``
0.20% low and ``R_pi`` 0.29% high against these, on every line, because the
errors depend on the section count alone.

OpenSTA reading the pi
----------------------

``zirc sta read`` and ``tests/test_sta.py`` read every reduced SPEF at the
nine corners with the same rules as the detailed ones. ``zirc sta pi`` runs
``report_dcalc`` from the driver input to its output (template
``dcalc_pi.tcl``, 20 ps input transition) and parses the line
``Pi model C2=... Rpi=... C1=...`` in the units of ``report_units``. A test
holds the pi that OpenSTA uses on both output edges, with the Tcl below, to
the generator's pi within 0.1% for 2000 um of Metal1 and for
``tree_unbalanced_6``. OpenSTA's own reduction of the detailed file of each
net meets the same bound. For 2000 um of Metal1 at
``typ_1p20V_25C`` (``zirc sta pi`` on commit 0bb24b9):

.. list-table::
   :header-rows: 1

   * - source
     - C_near (fF)
     - R_pi (ohm)
     - C_far (fF)
   * - written by Zirc
     - 24.2577
     - 851.729
     - 120.0300
   * - OpenSTA, reduced SPEF, output rising
     - 24.2577
     - 851.729
     - 120.0300
   * - OpenSTA, detailed SPEF, output rising
     - 24.2577
     - 851.729
     - 120.0299
   * - OpenSTA, detailed SPEF, output falling
     - 24.2577
     - 851.730
     - 120.0301

OpenSTA prints ``Pi model C2=0.02425768 Rpi=0.85172915 C1=0.12002996`` for the
reduced file, which is the file's values in pF and kohm.

OpenSTA 3.1 stores the pi and the Elmore delays of an ``*R_NET`` under the
rising edge of max analysis alone and does not fall back to them elsewhere. On
the reduced SPEF alone a falling driver output, and every edge under ``-min``,
sees only the pin capacitance, with no warning. ``zirc nets`` therefore writes
``NAME.reduced.tcl`` beside each reduced SPEF, and ``zirc sta`` sources it
after ``read_spef``. It sets the falling edge of max analysis and both edges
of min analysis with ``sta::set_pi_model_cmd`` and ``sta::set_elmore_cmd``, in
F, ohm and s. The Tcl is generated from the reduced SPEF as read back, so a
pi swapped in the file is swapped in the Tcl too. It never sets the rising
edge of max analysis, which keeps what the SPEF says, so a fault in the
reduced writer still shows there (R19). For 2000 um of Metal1:

.. code-block:: tcl

   set driver [get_pins drv/Y]
   foreach {edge analysis} {fall max rise min fall min} {
       sta::set_pi_model_cmd $driver $edge $analysis 2.42576773696e-14 851.729152441 1.2002996263e-13
       sta::set_elmore_cmd $driver [get_pins s1/A] $edge $analysis 1.274123925e-10
   }

The ``sg13g2_inv_2`` driver delay from ``report_dcalc`` on that line at
``typ_1p20V_25C`` with a 20 ps input transition (``opensta.dcalc_delay`` on
commit 153d5d3):

.. list-table::
   :header-rows: 1

   * - SPEF
     - max, Y rising (ps)
     - max, Y falling (ps)
     - min, Y rising (ps)
     - min, Y falling (ps)
   * - detailed
     - 148.448
     - 103.271
     - 148.448
     - 103.271
   * - reduced with its Tcl
     - 148.448
     - 103.271
     - 148.448
     - 103.271
   * - reduced alone
     - 148.448
     - 22.554
     - 25.384
     - 22.554

The tests hold the reduced file with its Tcl to the detailed one within
0.1 ps on both edges under ``-max`` and ``-min``. They also expect the reduced
file alone to lose the wire on the other edges, so a change in OpenSTA shows
up. A pi with ``C_near`` of zero is read and set on every edge without a
warning.

The ``swap_cnear_cfar`` fault swaps ``C_near`` and ``C_far`` where the pi is
computed from the moments, so the ``ceff`` calculator and the reduced SPEF
carry it alike and the readback test no longer sees it. The nets bench on
2000 um of Metal1 behind ``sg13g2_buf_8`` at ``typ_1p20V_25C``, the fault's
narrow command, then gives a ``ceff`` pin delay of 128.19 ps against ngspice's
95.11 ps (6.96 of the bound) with the input rising.

Delay calculation
-----------------

``zirc/dcalc/calculators.py`` gives the delay from the input's 50% to the
driver pin's 50% and the pin's 20% to 80% slew of a net driven by a cell's
model record, for one input slew and edge. ``zirc dcalc`` prints them for a
detailed SPEF. The calculators differ in the load that the model drives:

.. list-table::
   :header-rows: 1

   * - calculator
     - load of the model
   * - ``lumped``
     - the net's total capacitance with its pins
   * - ``pi``
     - ``C_near`` on the output, and ``R_pi`` into ``C_far`` as one more state
   * - ``ladder``
     - ``C1`` on the output, then ``R1``, ``C2``, ``R2`` and ``C3`` as two more
       states, matched to ``y1`` to ``y5``
   * - ``ceff``
     - one lumped capacitance for the delay and one for the slew

The kernel takes the RC tail behind the output node in ``integrate`` and, for
the last stage of a chain, in ``integrate_chain``. Without a tail its figures
are bit-identical to those before the tail existed
(``tests/cases/dcalc/lumped_figures.json``). ``zirc/nets/ladder.py`` matches
``Y/s`` by a [2/2] Pade approximant of the five moments and expands it as a
continued fraction. A net whose moments are those of one section, or whose
ladder has an element that is not positive, falls back to the pi, and the
calculator's note says so.

The ``ceff`` calculator matches each capacitance to the charge that the net
takes up to the pin's 50% point (and between its 20% and 80% points for the
slew), over the same voltage, bracketed to ``[C_near, C_near + C_far]`` with a
limit of 30 trials and a relative move of 0.1%. We first took that charge from
the model's waveform into the lumped trial capacitance, as the plan gives it.
That waveform speeds up into its 50% point where the real pin slows down behind
the wire, and the fixed point sat 10 to 20 fF low: on 2000 um of Metal1 behind
``sg13g2_inv_2`` at ``typ_1p20V_25C`` with a 96.6 ps input, 60.2 fF and 76.7 fF
against the 74.4 fF and 88.9 fF that ngspice's driver put into the net, so the
delay was 12% to 13% early. Into a lumped 74.4 fF the model itself gives
132.6 ps against ngspice's 134.0 ps. The charge now comes from the model's pin
waveform with the net's ladder as its load, which does not depend on the trial,
so the iteration settles on its second trial. These figures are from runs of
the calculators against the ngspice reference decks of a branch that is not on
main yet, on 2026-12-21.

Sinks
~~~~~

A sink is a gate input, and it draws its Miller charge while its own output
switches, late in its input's edge. Its whole-swing charge over ``VDD``, the
Liberty pin capacitance, holds for no part of that edge. On 50 um of Metal2
behind ``sg13g2_inv_2`` into one ``sg13g2_inv_2`` at ``typ_1p20V_25C``, the
pin's rising slew is 43.64 ps in ngspice. With a linear capacitor in place of
the sink, ngspice gives that slew at 8.05 fF, where the sink draws 6.09 fF per
volt from 20% to 80% of a 42 ps ramp, because the late charge meets a driver
whose current is already falling. The model with 8.05 fF gives 43.38 ps, so
the miss of a linear sink pin is the sink's and not the driver model's.

The charge runs of each sink pin (``zirc/flow/jobs/charge.py``) therefore give
the charge drawn by 20%, 50% and 80% of the input swing, at input slews of 30,
100, 300 and 1000 ps with 2 fF on the sink's output. ``sample.pin_charge``
takes them at the sink's input slew, linear in its log, and holds the charge
through the swing as a monotone cubic through zero and those three points,
carried past 80% at the slope from 50% to 80%. Its slope per volt is the pin's
capacitance at 101 points of the swing. For the ``ladder`` and ``pi``
calculators each sink pin keeps its least capacitance in the tree that they
are reduced from, and the rest of every sink's capacitance sits on the far
node (``C3``, or ``C_far``) as a ``SinkCharge``, which the kernel holds linear
between the 101 points against that node's own progress through its swing.
That places the Miller charge of a sink deep in a tree on the far node. The
``ceff`` and ``lumped`` calculators take one capacitance per sink pin, the
charge to 50% over ``VDD / 2`` for a delay and from 20% to 80% over
``0.6 VDD`` for a slew.

The sink's input slew is the driver pin's. The bench takes it from the
``ladder`` on whole-swing pins first, and runs the calculators again until the
ladder's slew moves by 5% or less, in at most three passes.

Sink waveforms
~~~~~~~~~~~~~~

The waveform at a sink node is the ``ladder`` calculator's pin waveform passed
through the sink's voltage transfer function from the driver pin
(``zirc/dcalc/sinks.py``). With the pin as an ideal source, each segment
divides its end node's voltage from its start node's by ``1 + R Y(s)``, where
``Y`` is the admittance at the end node and beyond. ``moments.transfer`` takes
these products along the tree after the same reverse traversal that gives the
admittance moments, so each sink has ``H(s) = 1 + m1 s + m2 s^2 + m3 s^3``
with ``m1`` equal to minus its Elmore delay, ``m2`` positive and ``m3``
negative. On a uniform line of equal pi sections ``m1`` is
``-R (C / 2 + C_pin)`` at any section count, and an open distributed line
gives ``1 / cosh(sqrt(s R C))``, whose ``5 R^2 C^2 / 24`` and
``-61 R^3 C^3 / 720`` a line of 200 sections meets within 1e-4.

The response is reduced to two poles that match ``m1`` to ``m3``,
``H = (1 + a1 s) / (1 + b1 s + b2 s^2)``, with

- ``b1 = (m1 m2 - m3) / (m2 - m1^2)`` and ``b2 = (m1 m3 - m2^2) / (m2 - m1^2)``,
- ``a1 = m1 + b1``,
- time constants ``tau1`` and ``tau2``, the roots of ``tau^2 - b1 tau + b2``,
  and residues ``r1 = (tau1 - a1) / (tau1 - tau2)`` and ``r2 = 1 - r1``.

Where ``b1`` or ``b2`` is not positive a pole is not negative, and where
``b1^2 - 4 b2`` is at or below ``1e-9 b1^2`` the poles are complex or
coincide. Either case falls back to one pole ``tau = -m1``, and the sink's
note says which. One resistor into one capacitor has ``m2 = m1^2``, and
within ``1e-6`` of that the sink takes the exact single pole without a note.
No sink of the CI sample fell back at any corner.

The pin waveform is piecewise linear through the ``ladder``'s crossing times
of 2% to 98% of its swing (13 levels). Its first piece is carried back to the
starting rail, and its last piece is carried on to the final rail and held
there, so at most 2% of the swing is taken early. Over each piece every pole
has its exact ramp response, and the sink is the residues' sum of them. The
sink delay is from the input's 50% to the sink's 50%, and the sink slew is its
20% to 80% time. D2M (``ln 2 m1^2 / sqrt(m2)``, added to the pin delay) and
PERI (``sqrt(slew_pin^2 + slew_step^2)`` with the step slew
``ln 4 sqrt(2 m2 - m1^2)``, exact for one pole) are reported beside them.

The sink pins in the transfer moments are each sink's charge to 50% over
``VDD / 2`` for the delay and from 20% to 80% over ``0.6 VDD`` for the slew,
at the sink's own input slew, because a sink draws its Miller charge at its
own edge rate. Behind ``sg13g2_buf_8`` on the Metal1 to Metal5 via ladder at
``typ_1p20V_25C`` the far sink's slew is 336 ps to 353 ps in ngspice, where
the pin's is 34 ps to 43 ps. A first pass with the pins at the pin slew gives
each sink's slew, and a second pass takes the pins there
(``sinks.at_own_slews``). A third pass moved no worst ratio by more than 0.01.
The pin waveform keeps the charged tree and its ``SinkCharge``.

The other pin choices were run too (``scripts/sink_probe.py``). Each column
is the worst ratio over the 44 sinks of a corner against the ngspice sink
nodes, on the bound of 5% or 2 ps. "least" is the charged tree's least
capacitance, "whole" the whole-swing charge per volt, and "pin slew" the
q50 and q20-q80 pins at the driver pin's slew. The four were run against the
CI sample before one was taken, so that choice was made on the same sinks that
``nets_ratio`` now judges. The whole-swing pins, which involve no choice, also
stay within the bound at every corner.

.. list-table:: Worst sink ratio per corner for each choice of sink pins (``scripts/sink_probe.py`` at commit a9febc1, 2026-12-21)
   :header-rows: 1

   * - corner
     - least delay
     - least slew
     - whole delay
     - whole slew
     - pin slew delay
     - pin slew slew
     - own slew delay
     - own slew slew
   * - typ_1p20V_m40C
     - 0.23
     - 1.56
     - 0.48
     - 0.87
     - 0.23
     - 1.35
     - 0.23
     - 0.83
   * - typ_1p20V_25C
     - 0.22
     - 1.48
     - 0.46
     - 0.78
     - 0.22
     - 1.23
     - 0.22
     - 0.74
   * - typ_1p20V_125C
     - 0.26
     - 1.28
     - 0.44
     - 0.64
     - 0.14
     - 0.95
     - 0.14
     - 0.64
   * - slow_1p08V_m40C
     - 0.17
     - 0.94
     - 0.49
     - 0.55
     - 0.17
     - 0.74
     - 0.17
     - 0.53
   * - slow_1p08V_25C
     - 0.22
     - 0.80
     - 0.49
     - 0.49
     - 0.22
     - 0.58
     - 0.22
     - 0.49
   * - slow_1p08V_125C
     - 0.21
     - 0.79
     - 0.48
     - 0.53
     - 0.21
     - 0.64
     - 0.21
     - 0.54
   * - fast_1p32V_m40C
     - 0.28
     - 1.44
     - 0.49
     - 0.87
     - 0.15
     - 1.04
     - 0.15
     - 0.87
   * - fast_1p32V_25C
     - 0.30
     - 1.37
     - 0.46
     - 0.78
     - 0.14
     - 0.95
     - 0.13
     - 0.76
   * - fast_1p32V_125C
     - 0.35
     - 1.18
     - 0.45
     - 0.65
     - 0.16
     - 0.75
     - 0.15
     - 0.63

The worst sink slews are 3% to 4% short, on the far sink of the via ladder
and the deep sinks of ``tree_unbalanced_8`` behind ``sg13g2_buf_8``. The two
poles are not the cause. Driven by the same pin waveform, the whole linear
tree with the same pins gives the two-pole figures within 0.05 ps of delay and
0.22 ps of slew on ``tree_unbalanced_8`` at ``fast_1p32V_m40C``, and within
0.19 ps and 1.14 ps of 320 ps on the via ladder at ``typ_1p20V_m40C``. The
rest lies in the pin waveform or in the linear sink pins, which spread over
the edge a charge that each sink draws late in it, and the probe does not
separate the two.

D2M and PERI are reported only. With the chosen pins the worst D2M ratio of a
corner is 2.88 to 3.96, always on the via ladder behind ``sg13g2_inv_2``, and
the worst PERI ratio 3.53 to 3.89, on the via ladder or on 2000 um of Metal1.

Gate
~~~~

``zirc bench nets`` runs the CI sample of ``zirc/dcalc/sample.py`` in ngspice
(``zirc/spice/templates/net_tran.sp``): the 2000 um Metal1 line, the Metal1 to
Metal5 via ladder, the unbalanced tree of eight sinks and 50 um of Metal2,
each driven by ``sg13g2_inv_2`` and by ``sg13g2_buf_8`` at the second slew of
the shipped axis (96.6 ps), both input edges. The deck holds the driver's
transistors, the tree as the generator builds it in memory and each sink's
own cell with its other inputs at their sensitising levels and 2 fF on its
output. The ``nets_ratio`` row of signoff holds the worst of the ``ladder``
pin delay and slew, the ``ladder`` delay and slew at every sink and the
``ceff`` pin delay at 1.0 of the bound of 5% or 2 ps, at every corner. A corner
takes its drivers and sinks from the cells that its Liberty holds and names
any that it leaves out.

.. list-table:: Worst ratio per corner (``zirc bench nets --report`` at commit 83f60e1, ``reports/nets.md``)
   :header-rows: 1

   * - corner
     - ladder pin delay
     - ladder pin slew
     - ceff pin delay
     - ladder sink delay
     - ladder sink slew
     - pi pin slew (reported)
   * - typ_1p20V_m40C
     - 0.22
     - 0.37
     - 0.59
     - 0.23
     - 0.83
     - 2.50
   * - typ_1p20V_25C
     - 0.22
     - 0.36
     - 0.58
     - 0.22
     - 0.74
     - 2.87
   * - typ_1p20V_125C
     - 0.13
     - 0.38
     - 0.52
     - 0.14
     - 0.64
     - 3.00
   * - slow_1p08V_m40C
     - 0.30
     - 0.46
     - 0.50
     - 0.17
     - 0.53
     - 2.48
   * - slow_1p08V_25C
     - 0.26
     - 0.50
     - 0.50
     - 0.22
     - 0.49
     - 2.23
   * - slow_1p08V_125C
     - 0.23
     - 0.40
     - 0.47
     - 0.21
     - 0.54
     - 2.20
   * - fast_1p32V_m40C
     - 0.14
     - 0.60
     - 0.65
     - 0.15
     - 0.87
     - 1.69
   * - fast_1p32V_25C
     - 0.12
     - 0.61
     - 0.67
     - 0.13
     - 0.76
     - 1.76
   * - fast_1p32V_125C
     - 0.21
     - 0.55
     - 0.70
     - 0.15
     - 0.63
     - 1.77

The pi's pin slew misses behind ``sg13g2_buf_8`` on the long nets
(``todo:dcalc/pi-slew``). The reduction itself is the cause, not the model: in
ngspice, the transistors of ``sg13g2_buf_8`` on the via ladder give a rising
pin slew of 43.30 ps from the whole tree, 43.22 ps from its ladder and 37.12 ps
from its pi, and 33.91 ps, 33.52 ps and 31.38 ps falling
(``tests/test_nets_reference.py``).

OpenSTA against ngspice
~~~~~~~~~~~~~~~~~~~~~~~

``zirc bench sta-nets`` holds OpenSTA 3.1 with the Zirc Liberty to the very
ngspice runs of ``zirc bench nets``, which it builds with ``reference.job``,
so the two benches share the run cache. For each net and driver of the CI
sample it writes the detailed SPEF, the reduced SPEF and the Verilog from the
tree in memory with ``zirc/nets/spef.py`` into
``build/sta_nets/CORNER/NET_DRIVER/``, so the SPEF writer and its units stand
between the generator and OpenSTA. OpenSTA runs once for each SPEF kind and
calculator (template ``sta_nets.tcl``), with ``set_input_transition`` at the
point's 96.6 ps.

The driver pin delay is the ``Delay =`` line of ``report_dcalc`` for the arc
to the pin's output edge. ``report_dcalc -from drv/X -to s1/A`` prints
nothing, and ``report_edges`` gives the wire delay of each edge alone, so the
sink delay comes from ``report_checks -unconstrained -rise_from`` (or
``-fall_from``) the input port ``-through`` the sink pin, with
``-fields {slew input_pins} -digits 6``. It is the arrival at the sink pin
less the arrival at the port, which OpenSTA places at the input's 50% point.
A missing line for the port, the driver pin or a sink, a number that does not
read, a crash or a time-out fails the bench.

A ratio is ``|OpenSTA - ngspice| / max(10% of ngspice, 4 ps)``. The
``sta_nets_ratio`` row gates the pin delay and every sink delay under
``dmp_ceff_elmore``, OpenSTA's default, on both SPEF kinds. The reduced SPEF
runs with its Tcl sourced after ``read_spef``, so both driver output edges run
on it. The pin and sink slews are printed under ``dmp_ceff_elmore``,
``dmp_ceff_two_pole`` and ``arnoldi`` and not gated, all from the
``report_checks`` path. ``reports/nets.md`` puts OpenSTA's pin and sink
figures on both SPEF kinds beside the ladder's, point by point.

We found three traps in OpenSTA 3.1:

- With ``dmp_ceff_two_pole`` set after ``dmp_ceff_elmore`` in one run, each
  sink took the driver pin's slew (39.44 ps against 146.33 ps from a run of
  its own), so every calculator has its own run.
- Under ``arnoldi``, ``report_dcalc`` prints the table at the net's whole
  capacitance (133.29 ps) while the path uses 97.07 ps.
- On the reduced SPEF, ``arnoldi`` sees no wire (15.25 ps at the pin and the
  sink) and ``dmp_ceff_two_pole`` gives each sink the pin's slew.

.. list-table:: Worst delay ratio per corner (``zirc bench sta-nets --report`` at commit 5e8acc6, the reduced SPEF on the rising driver output alone; the run of commit ec27f6b with the Tcl and both edges gave the same figures)
   :header-rows: 1

   * - corner
     - detailed pin
     - detailed sink
     - reduced pin
     - reduced sink
   * - typ_1p20V_m40C
     - 0.79
     - 0.68
     - 0.79
     - 0.68
   * - typ_1p20V_25C
     - 0.80
     - 0.72
     - 0.80
     - 0.72
   * - typ_1p20V_125C
     - 0.82
     - 0.78
     - 0.82
     - 0.78
   * - slow_1p08V_m40C
     - 0.58
     - 0.59
     - 0.58
     - 0.59
   * - slow_1p08V_25C
     - 0.55
     - 0.55
     - 0.55
     - 0.55
   * - slow_1p08V_125C
     - 0.62
     - 0.62
     - 0.62
     - 0.62
   * - fast_1p32V_m40C
     - 0.88
     - 0.79
     - 0.88
     - 0.79
   * - fast_1p32V_25C
     - 0.89
     - 0.80
     - 0.89
     - 0.80
   * - fast_1p32V_125C
     - 0.89
     - 0.79
     - 0.89
     - 0.79

Every worst is behind ``sg13g2_inv_2`` with its output rising, so the two
kinds agree. The reduced and the detailed SPEF give the same figures on every
rising output, at every corner.

The bound is 10%, twice the specification's, because OpenSTA's NLDM delay
calculation misses 5% on these nets where Zirc's tables do not. OpenSTA is
late on every worst point, for two reasons:

- One ramp into one ``Ceff``. On the via ladder behind ``sg13g2_inv_2`` at
  ``typ_1p20V_25C`` with the output rising, OpenSTA gives a pin delay of
  156.04 ps against ngspice's 144.51 ps (8.0%), where Zirc's ``ceff`` gives
  142.26 ps and its ``ladder`` 144.71 ps from the model behind that Liberty.
- A linear pin capacitance. On 50 um of Metal2 the sink pin is most of the
  load, and OpenSTA takes its Liberty capacitance of 6.72 fF, the whole
  swing's charge, where the sink draws 4.82 fF per volt by its 50% point. The
  pin delay is 61.41 ps against 57.32 ps (7.1%), and Zirc's ``lumped`` delay
  on q50 pins is 57.46 ps.

The slews on 2000 um of Metal1 behind ``sg13g2_buf_8`` at ``typ_1p20V_25C``,
detailed SPEF, in ps:

.. list-table::
   :header-rows: 1

   * - input
     - source
     - pin slew
     - sink slew
   * - rise
     - ngspice
     - 56.13
     - 191.41
   * - rise
     - dmp_ceff_elmore
     - 39.44
     - 218.50
   * - rise
     - dmp_ceff_two_pole
     - 39.44
     - 146.33
   * - rise
     - arnoldi
     - 75.18
     - 206.88
   * - fall
     - ngspice
     - 40.16
     - 173.16
   * - fall
     - dmp_ceff_elmore
     - 32.48
     - 211.00
   * - fall
     - dmp_ceff_two_pole
     - 32.48
     - 146.03
   * - fall
     - arnoldi
     - 57.88
     - 196.81

The ``spef_kilohm`` fault has a second entry on this bench, on the same net
and driver at ``typ_1p20V_25C``. With the patch, the SPEF holds 1.69 ohm for
the line's 1687.5 ohm, and OpenSTA gives a pin delay of 133.23 ps against 95.11 ps (4.01) and a sink
delay of 133.36 ps against 210.71 ps (3.67), and the bench prints
``miss: OpenSTA``. The reduced SPEF is not changed by that fault, because its
pi is written apart from the ``*RES`` section.
