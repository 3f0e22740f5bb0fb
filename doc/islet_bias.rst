islet_bias layout
=================

.. image:: islet_bias.png

The bias leaf is drawn by ``layout/islet_bias.tcl`` with the PDK's Magic
device generators. The cell is 154 um wide and 102 um high (15 715 um2).
The rppd resistors take most of it: the bank alone is 84 um by 91 um, about
half of the cell. The plan's estimate of 2000 um2 left these resistors
out.

The resistor bank fills the west half. Every resistor longer than 42 um is
drawn as straight units of about 84 um in series, joined head to head on
Metal1, so that each string runs as a serpentine of columns at a pitch of
0.98 um (1.48 um for RS, which is 1 um wide). RS is five units with a
dummy on each side, both tied to the bank's ring, followed by the 50 units
of the slow vcasn divider (RV1 to RV10, five units each). The ten 42 um
units of the fast divider (RF1 to RF10) stand two to a column after them,
and the 18 units of RK take the east end of the bank. The bank has its own
ring of substrate ties. Its terminals degen, slow_top, vcasn and fast_top
leave through the channel below it. Both ends of RK (kick and limit) and
fast_bottom leave through the channel above, close to the start-up
devices.

The transistors sit in seven rows east of the bank, each device in its own
guard ring. Each device is raised to the top of its row, so that its stubs
to the channel above are as short as the row allows. The start-up and flag
devices fill the two rows above the tail row, with the devices on sense at
the west end of both, next to the spines. The top row holds MB3 to MB6,
the second leg of the vbp line that doubles its current until ready
rises.

.. list-table::
   :header-rows: 1

   * - row
     - devices
   * - core
     - MN2, MN1, MN2 between two dummies
   * - mirror
     - MB1, MD2, MR2, MR1
   * - core_p
     - MP1 and MP2 with dummies, MB2, MD1, MD5
   * - tail
     - ML, MF, MD3, MD4, MK2
   * - flag
     - MS1, MS4, MV2, MK5 and MK6, MS8, MK8, MO2, MO4, MO1, MO3, MV5 and MV6
   * - start
     - MS6, MS5, MK3 and MK4, MK7, MV3 and MV4, MD6, MK1, MP3, MV1
   * - boost
     - MB6, MB5, MB3, MB4

Two transistors in series or with a shared drain (MK3 and MK4, MK5 and MK6,
MV3 and MV4, MV5 and MV6) are drawn as one two-finger device with separate
gates. MO1, MO3 and MO4 stand 2.5 um apart from their neighbours, MO1 and
MO3 in wells of their own on vdd_logic. The 150 um long MS2 lies across
the whole cell along the north edge, above the bank, with its gate on vss.

Matching
--------

The K:1 pair of the constant-gm core is one row of separate devices in the
order dummy, MN2, MN1, MN2, dummy. Each MN2 half is a two-finger device
with the drain (core_p) in the middle and the sources on degen, so the
centroids of MN1 and of the four MN2 units coincide. The dummies are the
same 1/4.5 um unit with every terminal on vss. MP1 and MP2 are the two
inner fingers of one four-finger PMOS that shares the source strip between
them, and the outer fingers are dummies shorted to core_n and core_p. RS
has a dummy unit of the same size on each side.

Resistor values
---------------

Each added pair of unit heads adds its contact resistance, so every unit is
drawn a little shorter than an even split of the schematic's length: 83.78
um for RV (0.5 um wide), 83.74 um for RK and 83.59 um for RS (1 um wide),
against 84, 84 and 83.8 um. RK is 18 units for its 1512 um. The extracted
strings then have the schematic's resistance, within 0.01 % at tt and
within 0.06 % at ss_cold and ff_hot (an ngspice run of the units against
the single device, at res_typ, res_wcs and res_bcs). LVS merges the series
units and compares their total length, which is 0.26 % (RV), 0.31 % (RK)
and 0.25 % (RS) short of the schematic's, within the 1 % tolerance. The
schematic's lengths are not changed for this.

Routing
-------

Each strip, gate and guard ring is taken up on Metal3 to a Metal2 track in
the channel above its row, and every other net that joins two channels or
is a port runs up a Metal4 spine in the region between the bank and the
transistors. The core nets core_n, core_p and drive are the exception. Each
runs up a Metal4 strap of its own over the transistor rows, placed at the x
that adds the least track length over the channels it joins and kept 0.55
um clear of the Metal3 stubs of other nets. Their tracks then end close to
their own devices, and none of them reaches the spine region. The ports are
labelled on their spines at the north edge. The spines of limit, kick, vdd,
ready_b, line_low, pullup, ready and sense stand at the east end of the
region, next to the start-up rows. Sense takes the lowest track of its two
channels, with the track above it left free.

The start-up capacitors CP and CS are placed over the spine region, west
of the vdd spine that carries their bottom plates. Each top plate is taken
on TopMetal1 past the plate's edge and down to the pullup or sense spine.
CS lands between the sense tracks of the flag and start channels, and CP
between the pullup tracks of the start channel and the channel above MS2,
so neither adds length to its spine.

Building
--------

You build the layout with ``make layout`` (or ``tclsh scripts/layout.tcl
islet_bias``). Magic writes ``build/layout/islet_bias_magic.gds``, and
``scripts/extblock.py`` adds EXTBlock over the rppd bodies to give
``build/layout/islet_bias.gds``. ``signoff run signoff/islet_bias.toml``
judges the cell, and ``tclsh scripts/rules.tcl build/layout/islet_bias.gds``
measures LU.b and the wide-metal spacings. The picture is drawn with
``scripts/layout_png.py``.

Results
-------

.. list-table::
   :header-rows: 1

   * - check
     - result
   * - DRC, kit deck
     - no errors
   * - LVS
     - 69 devices and 9 ports match
   * - LU.b and wide-metal spacings, project check
     - no violations
   * - wiring capacitance (islet_bias.wiring_fF)
     - 1542 fF
   * - start-up to 5 %, bias bench, worst of the five cases, extracted
     - 0.36 us (tt), 0.52 us (ss_cold), 0.41 us (ff_hot), limit 1 us
   * - power-down release (case 5), extracted
     - 0.36 us (tt), 0.34 us (ss_cold), 0.40 us (ff_hot)
   * - flag after the settled tail (ok_us), extracted
     - 0.27 us (tt), 0.33 us (ss_cold), 0.19 us (ff_hot)
   * - wake-up of the whole IP to 0.1 % (wake bench)
     - 0.99 us (tt), 1.77 us (ss_cold), 0.79 us (ff_hot), limit 2 us

The wiring of the core and start-up nodes, from
``build/extracted/islet_bias.spice``:

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
   * - core_n
     - 58.4
   * - core_p
     - 56.3
   * - drive
     - 18.7
   * - replica
     - 10.3
   * - degen
     - 33.8
   * - sense
     - 16.0
   * - kick
     - 18.2
   * - pullup
     - 13.0
   * - ready
     - 40.7
   * - ready_b
     - 47.1
   * - line_low
     - 36.2
   * - vbn
     - 87.8
   * - vbp
     - 86.0
   * - vcasn
     - 40.0

The worst start-up at ss_cold is now the 1 us supply ramp (case 1), 0.52 us
against 0.42 us before the core nets were strapped. During the ramp, drive
and vbn now rise about 0.1 us later. The case gains from the 40 fF of
coupling that core_p had to the nets below it before the straps. The
power-down release, which sets the wake-up of the whole
IP, settles in 0.34 to 0.40 us. The history is in
``doc/notes/bias_sense_wiring.rst`` and ``doc/notes/bias_wake_wiring.rst``.
