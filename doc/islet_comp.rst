islet_comp layout
=================

.. image:: islet_comp.png

The comparator leaf is drawn by ``layout/islet_comp.tcl`` with the PDK's
Magic device generators. The cell is 36.0 um wide and 33.3 um high
(1200 um2). Every transistor is generated with its own guard ring, substrate
ties around an NMOS and n-well ties around a PMOS, and neighbours in a row
share the ring line between them. Each ring line carries contacts from one
device only, because contacts from two devices of different heights merge
into bars that the kit deck refuses.

Placement
---------

The preamplifier is at the north edge. The input pair sits on the cell's
axis in an n-well of its own, tied to tail as its bulk. The tail device MT
and the bias switches MBS and MBU are placed west of it in one vdd well.
Below the pair, five rows run from north to south:

=== ===================================================== ================
row devices, west to east                                 well
=== ===================================================== ================
R3  M3, M7, M8, M4                                        substrate
R4  M18, M9, M10, M20                                     substrate
R5  M17, M13, M11, M12, M14, M19                          vdd
R6  M26, M25, M24, M29, M30, and M32, M34                 substrate
R7  M21, M22, M23, M28, M27, and M31, M33                 vdd, vdd_logic
=== ===================================================== ================

The set-reset latch and the down-shifter take the two southern rows, so the
1.2 V output stage (M31 to M34, with M31 and M33 in the vdd_logic well) is at
the south-east corner, with the whole latch between it and the pair. In R6
and R7 each NMOS stands above the PMOS that shares its gate, and a Metal2
bridge across the gap joins the two gates.

Matching
--------

The pair is one strip of six fingers, 5 um wide and 1 um long, in the order
dummy, M1, M2, M2, M1, dummy. The tail strips lie between M1 and M2, the pb
drain is in the centre and the two pa drains are on either side. Each dummy
has its gate and both strips on pa, so it is dropped as a shorted device. inp
reaches the M1 gates on the top pads and inn the M2 gates on the bottom pads.
The diode loads M3 and M4 and the latch inputs M7 and M8 are one row,
mirrored about the axis, and pa and pb come down to them on Metal4 at
mirrored places.

The latch is drawn mirror-symmetric about the axis. Each device on the o2
side is the mirror image of its partner on the o1 side, including the
inverters M19 and M20 against M17 and M18. Each PMOS gate of the
cross-coupled pair is bridged on Metal2 to the NMOS gate above it. o1 and o2
cross in the gap between R5 and R4 on Metal3, and both run at the same
height past the strobe pads and the inverter gates. Only the short drop of
o1 under o2 at the crossing differs between them, and their Metal2 lengths
are equal. strobe runs down the axis on Metal4 to the south edge, so it
couples alike into both latch nodes.

The extracted wiring capacitance of the nodes that set the decision is in
the table below (to every other net, in fF).

==== ====== ==== ======
net  C      net  C
==== ====== ==== ======
o1   5.18   o2   5.13
x1   1.39   x2   1.39
pa   18.84  pb   13.42
==== ====== ==== ======

pa carries 5.4 fF more wiring than pb, mostly to tail (5.6 fF against
1.1 fF). Its outer strips lie beside the pair's ring, which is tail, and its
track spans the whole strip. Note that Magic also gives one shorted dummy a
source area of 12.7 um2 and a perimeter of 104 um on pa, more than the 7.2 um2
that the pa strips hold, so the simulated pa is heavier again. On the
comparator block bench the trip point moves from +0.26 mV on the schematic to
-0.24 mV extracted, at ss_cold and at ff_hot, which is below 1 uV at the
amplifier's input.

Building
--------

You build the layout with ``make layout``, which runs
``tclsh scripts/layout.tcl islet_comp`` among the other leaves. Magic writes
``build/layout/islet_comp.mag`` with the generated devices beside it, and
``build/layout/islet_comp.gds`` for the rule check and the picture. The
picture is redrawn with::

    $PYTHON_EXE scripts/layout_png.py build/layout/islet_comp.gds \
        $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/islet_comp.png

``signoff run signoff/islet_comp.toml -j 2`` judges the cell. The project's
own check of LU.b and the wide-metal spaces is
``tclsh scripts/rules.tcl build/layout/islet_comp.gds``.

Ports
-----

========================= ===== =========
port                      edge  layer
========================= ===== =========
inp, inn                  north Metal4
cal, cal_n, vbp           west  Metal3
vdd                       west  Metal1
vss                       east  Metal1
strobe, strobe_n          south Metal4
cmp                       south Metal2
vdd_logic                 south Metal1
========================= ===== =========

strobe_n is connected to no device, and its port is a short Metal4 stub.

Results
-------

=================================================== ===========================
check                                               result
=================================================== ===========================
DRC, kit deck                                       no errors
LVS                                                 33 devices and 11 ports match
wiring capacitance (islet_comp.wiring_fF)           93.4 fF
LU.b, worst distance from N+ to a substrate tie     1.44 um (at most 20 um)
smallest space beside a wide Metal1 or Metal2 line  1.02 um and 2.24 um
=================================================== ===========================

The configuration's own row is the decision time from strobe to cmp at a
5 mV input, timed by ``benches/block/comp_decision.sp`` with strobe and cal
driven at the comparator's pins. Its limit is 20 ns.

======== ========= =========
corner   extracted schematic
======== ========= =========
tt       7.55 ns   5.29 ns
ss_cold  7.09 ns   4.86 ns
ff_hot   8.41 ns   6.04 ns
======== ========= =========

The drawn latch decides 2.2 to 2.4 ns later than the schematic at every
corner. Most of that is the 5.2 fF of wiring on each of o1 and o2, of which
1.2 fF lies between the two nodes and counts twice while they part. The hot
corner is the slowest, although ss_cold gives the smallest comparator input
for a given residual at the amplifier's input.
