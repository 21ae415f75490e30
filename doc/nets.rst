Nets
====

The nets half starts from the wire data of the kit's tech LEF. ``zirc nets``
builds every test net as an RC tree in memory (``zirc/nets/generate.py``, fixed
seed) and writes each one as detailed SPEF and a small Verilog netlist into
``tests/cases/nets/``, where ``README.md`` lists every net with its sinks,
wire length, R and C. Later reference decks are built from the trees in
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
on any line that holds ``Warning`` or ``Error``. The nine Liberty files cannot
share one OpenSTA run. The arcs that each corner leaves out differ, so the
later files raise ``Warning 1111``, and with one scene per Liberty the
reduction took its pin capacitances from the first file read (93.38 fF in
place of 93.02 fF). A sink whose cell a corner's Liberty leaves out is linked
as a black box with ``Warning 198``. Those pairs of net and corner are expected
failures in ``tests/test_sta.py`` and stand in ``signoff/pending``
(``todo:sta/absent-cells``).

OpenSTA has no command that prints a net's resistance. ``zirc sta hand-check``
reads the wire and pin capacitance of the net and the Elmore delay from the
driver pin to the sink, and takes the resistance of a uniform line of equal pi
sections as that delay over half the wire capacitance plus the pin's. The
generator's 1000 um of Metal2 reads back as 515.0 ohm and 93.02 fF at
``typ_1p20V_25C``, against 515 ohm and 93 fF by hand (run of commit ca48535).
The ``spef_kilohm`` fault writes the resistances in kilohms under
``*R_UNIT 1 OHM``, and the hand check then reads 0.515 ohm and misses.
