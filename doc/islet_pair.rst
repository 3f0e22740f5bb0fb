islet_pair layout
=================

.. image:: islet_pair.png

The input pair leaf is drawn by ``layout/islet_pair.tcl`` with the PDK's Magic
device generators. The cell is 102.5 um wide and 100.7 um high (10 322 um2).

The sg13_hv input pair is one strip of 18 fingers, 23 um wide and 1.08 um
long. M1 and M2 take four two-finger units each in the order ABBA ABBA, with
the drain in the middle of each unit and the sources on the shared tail
strips. The end fingers are dummies whose gates and drains are tied to the
tail strip beside them. M1 gates are joined on the top pads and M2 gates on
the bottom pads. A guard ring of substrate ties surrounds the strip. The tail
device MT sits below the strip on its axis, and the cascodes sit above it in
the order MCL, MCR, MCR, MCL (MCR as one four-finger device between the two
halves of MCL).

The 32 load units and two dummies form one rppd row above the cascodes, with
left units on even slots and right units on odd slots. The first unit of each
string, from vdd to the tap, is on one of the two centre slots, so the two
tap units are mirror images about the centre of the row. Each string runs
from the centre to one end, returns to the other end on a Metal5 link and
ends next to the centre, where the drain ties down to its cascode. The
dummies are tied to the row's ring.

The series, shunt and feedback switches are placed as six PMOS over NMOS
columns at the west edge, away from the matched devices. Their channel buses
carry inp, inn, vref and out to the west edge, and gp and gn to the pair.

Building
--------

You build the layout with ``make layout``. Magic writes
``build/layout/islet_pair_magic.gds``, and ``scripts/extblock.py`` adds the
EXTBlock layer over the rppd bodies, which Magic leaves out, to give
``build/layout/islet_pair.gds``. ``make pictures`` redraws
``doc/islet_pair.png`` with ``scripts/layout_png.py`` (the picture is
generated, do not edit it).
``signoff run signoff/islet_pair.toml`` judges the cell.

Ports
-----

Positions are the label points in um from the lower-left corner. The
capacitance is that of the extracted netlist, to vss and in all (to vss and
to every other net).

.. list-table::
   :header-rows: 1

   * - port
     - edge
     - layer
     - position
     - C to vss (fF)
     - C in all (fF)
   * - inp
     - west
     - Metal3
     - 0.5, 16.3
     - 1.4
     - 12.4
   * - vref
     - west
     - Metal3
     - 0.5, 18.3
     - 1.8
     - 16.5
   * - inn
     - west
     - Metal3
     - 0.5, 21.3
     - 0.5
     - 13.9
   * - out
     - west
     - Metal3
     - 0.5, 22.3
     - 2.1
     - 10.4
   * - cal, cal_n, pre, pre_n
     - west
     - Metal4
     - x = 0.6, 1.6, 2.6, 3.6 (y 3.5 to 39.8)
     - 6.8, 5.8, 2.5, 4.5
     - 23.3, 26.7, 20.1, 15.6
   * - vdd
     - west
     - Metal5
     - 0.5, 69.0
     - 8.4
     - 30.3
   * - vss
     - south
     - Metal1
     - rail, y 0 to 2
     -
     - 399
   * - vbn
     - east
     - Metal3
     - 102.3, 4.3
     - 35.4
     - 37.9
   * - dl
     - east
     - Metal3
     - 102.3, 49.5
     - 4.3
     - 9.0
   * - dr
     - east
     - Metal3
     - 102.3, 58.0
     - 2.8
     - 8.0
   * - vcasn
     - east
     - Metal3
     - 102.3, 60.2
     - 8.6
     - 13.8
   * - tapr
     - north
     - Metal3
     - 55.8, 100.5
     - 1.3
     - 2.2
   * - tapl
     - north
     - Metal3
     - 58.2, 100.5
     - 1.2
     - 2.2

Results
-------

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck
     - no errors
   * - LVS
     - 49 devices and 16 ports match
   * - wiring capacitance (islet_pair.wiring_fF)
     - 618.2 fF
   * - stage-one pole at ff_hot, pair bench, extracted
     - 32.4 MHz (schematic 40.1 MHz, limit 32 MHz)
   * - stage-one pole at tt and ss_cold, extracted
     - 29.4 MHz and 26.9 MHz (schematic 36.4 and 33.2 MHz)

The stage-one pole is judged at ff_hot only, where the unity-gain frequency
is highest. The limit of 32 MHz was set when Rz was still about 300 ohm: the
loop bench with this layout in place then gave 55.2 degrees at ff_hot for a
pole of 32.4 MHz, and 54.95 degrees for an earlier layout at 31.6 MHz. With
Rz at 2.1 kohm the same loop gives 65.7 degrees at ff_hot (see the note on
the Miller zero), and the row keeps the layout from losing what the first
layout had.

The wiring figure includes the rppd body capacitance, which Magic extracts as
node capacitance on the string nodes (about 5.6 fF a node), although the kit's
rppd model already carries its own (3.1 fF at each end of a unit, from an AC
run of one unit at tt). The body is therefore counted twice, and the
extracted pole errs low. With the string nodes' capacitance to vss taken out
altogether, body and wiring together, the pole at ff_hot reads 35.0 MHz, and 41.7 MHz with no wiring
capacitance at all.

The kit deck that signoff runs holds the wide-line spacing rules (M1.e and
Mn.e to Mn.g), and it passes. LU.b is not in that deck. Every NMOS sits in a
ring of substrate ties, and the project's own check (``make rules``) measures
both rules on the drawn leaves: the worst distance from N+ to a tie in this
cell is 11.9 um, and the smallest space beside a wide line is 1.88 um on
Metal1 and 0.43 um on Metal2 to Metal5.
