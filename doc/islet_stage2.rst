islet_stage2 layout
===================

.. image:: islet_stage2.png

The second stage is drawn by ``layout/islet_stage2.tcl`` with the PDK's
Magic device generators. The cell is 155.6 um wide and 92.6 um high
(14 409 um2). The left part holds the resistors and the folded cascode, and
the right part holds the output stage, the Miller switches and Cc.

Placement
---------

The long rppd resistors (RSL, RSR, RML, RMR and RNC) are one array of 66
units, 1 um wide, along the bottom of the cell, with a dummy at each end.
RNC takes the 24 units on the west, RSL and RSR the next 16 in ABBA order,
and RML and RMR the last 24, also in ABBA order, so that each matched pair
has its centroid in the middle of its group. Each string runs from unit to
unit, joined alternately below and above the array, and both of its ends are
at the top. A unit is 38.25 um long, not a whole share of the schematic's
length, because each unit brings two heads of 35 ohm. The strings then
simulate within 0.1 % of the schematic, and LVS sees their total lengths
0.65 % short, within its 1 %.

Above the array, the NMOS devices stand in one row and the PMOS devices in
another, with a routing channel between the rows. Every device has its own
guard ring. The input pair MIL and MIR is four one-finger rings in the order
ABBA, each finger with a dummy on its source side. The folding sources MPL
and MPR are one strip of ten 7 um fingers in the order AABBBBAA, with the
sources outward and a dummy on vdd at each end, so that no dummy loads fl
or fr. The mirror MNL and MNR is four rings in ABBA order with its
degenerated sources apart, and its gates are joined on one Metal2 line with
a single riser to ml. The cascodes MNCL and MNCR stand under MPCL and MPCR
at the east end of the rows, close to the output device.

MO (16 fingers) closes the PMOS row. Below it, on the right, are RZ with a
dummy at each side, MS (8 fingers) and the four Miller switches, each an
NMOS below a PMOS in one column. x runs on the channel from MNCR, MPCR and
MXP to the gate of MO and to the upper head of RZ. Cc hangs below the output
stage from its top-left corner. Its top plate m (TopMetal1) reaches the
lower head of RZ through a tab and a TopVia1 outside the MIM, and its
bottom plate q (Metal5) reaches the switches through a tab on its top edge.
A larger Cc therefore grows out of the cell, and both plate taps stay where
they are.

Building
--------

You build the layout with ``tclsh scripts/layout.tcl islet_stage2``.
Magic writes ``build/layout/islet_stage2_magic.gds``, and
``scripts/extblock.py`` adds the EXTBlock layer over the rppd bodies to give
``build/layout/islet_stage2.gds``. The script keeps every Metal3 riser and
Metal4 track in a list with its net, and stops with an error where two nets
come closer than the wide-line space. ``signoff run
signoff/islet_stage2.toml`` judges the cell.

The picture ``doc/islet_stage2.png`` is made with
``$PYTHON_EXE scripts/layout_png.py build/layout/islet_stage2.gds
$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/islet_stage2.png``.

Results
-------

The block bench ``benches/block/stage2.sp`` drives dl and dr from a Norton
stand-in of the pair (10 uA into 54 kohm of rppd on each side, 280 uS) with
a slow servo that holds out at mid-supply, and loads out with 10 pF. It
finds the frequency where the stand-in's flat stage-one gain times the
stage-two gain falls to one, and reports the phase of the stage-two gain
there plus 180 deg. The whole amplifier's phase margin is this figure less
the phase of the pair's own pole.

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck
     - no errors
   * - LVS
     - match
   * - wiring capacitance (islet_stage2.wiring_fF)
     - 990.9 fF
   * - stage-two phase at the crossing, tt, ss_cold, ff_hot (limit 77 deg)
     - 85.1, 92.8 and 79.0 deg (schematic 85.2, 92.0 and 79.5 deg)
   * - phase margin of the whole amplifier, tt, ss_cold, ff_hot, with this
       leaf, the pair and the trim extracted
     - 67.5, 71.9 and 62.7 deg (64.0 deg at ff_hot on the schematic of this
       leaf)
   * - wake-up of the whole amplifier at ss_cold, same
     - 1.80 us (1.79 us on the schematic of this leaf)

Most of the 1.3 deg that the whole amplifier loses at ff_hot is the wiring
of dl and dr, which adds to the pair's output pole. The level above still
holds its wire estimate for this leaf (5 fF on dl and dr, 30 fF on out),
which the extraction now counts again.

The extracted wiring on the nodes that bear on the loop is listed below, to
vss and to every other net.

.. list-table::
   :header-rows: 1

   * - node
     - wiring (fF)
   * - x
     - 42.0
   * - m, q (plates of Cc)
     - 11.2, 53.2
   * - out
     - 53.7
   * - fl, fr
     - 23.2, 25.1
   * - ml
     - 17.9
   * - dl, dr
     - 10.3, 11.3

The first layout gave 73.0 deg at ff_hot. doc/notes/stage2_folding_nodes.rst
says what loaded the folding and mirror nodes and how the placement was
changed.

``tclsh scripts/rules.tcl build/layout/islet_stage2.gds`` passes. The worst
distance from N+ to a substrate tie is 6.7 um, and the smallest space beside
a wide line is 0.55 um on Metal1, 0.29 um on Metal3 and 1.0 um on Metal5,
where the plate of Cc is the only line wider than 10 um.
