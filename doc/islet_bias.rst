islet_bias layout
=================

.. image:: islet_bias.png

The bias leaf is drawn by ``layout/islet_bias.tcl`` with the PDK's Magic
device generators. The cell is 157 um wide and 101 um high (15 914 um2).
The rppd resistors take most of it: the bank alone is 86 um by 91 um, about
half of the cell. The plan's estimate of 2000 um2 left these resistors
out.

The resistor bank fills the west half. Every resistor longer than 42 um is
drawn as straight units of about 84 um in series, joined head to head on
Metal1, so that each string runs as a serpentine of columns at a pitch of
0.98 um (1.48 um for RS, which is 1 um wide). RS is five units with a
dummy on each side, both tied to the bank's ring, followed by the 20 units
of RK and the 50 units of the slow vcasn divider (RV1 to RV10, five units
each). The ten 42 um units of the fast divider (RF1 to RF10) stand two to a
column at the east end of the bank. The bank has its own ring of substrate
ties. Its terminals (degen, kick, limit, slow_top, vcasn and fast_top) leave
through the channel below it, and fast_bottom through the channel above.

The transistors sit in six rows east of the bank, each device in its own
guard ring, NMOS in the lower four rows and PMOS in the upper two.

.. list-table::
   :header-rows: 1

   * - row
     - devices
   * - core
     - MN2, MN1, MN2 between two dummies
   * - mirror
     - MB1, MS1, MD2, MR2, MR1
   * - tail
     - ML, MK2, MF, MD3, MD4
   * - flag
     - MS4, MS8, MK5 and MK6, MK8, MV2, MV5 and MV6, MO2, MO4, MO1, MO3
   * - core_p
     - MP1 and MP2 with dummies, MB2, MD1, MD5
   * - start
     - MP3, MK1, MD6, MS6, MS5, MK3 and MK4, MK7, MV1, MV3 and MV4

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
against 84, 84 and 83.8 um. The extracted strings then have the schematic's
resistance, within 0.01 % at tt and within 0.06 % at ss_cold and ff_hot (an
ngspice run of the units against the single device, at res_typ, res_wcs and
res_bcs). LVS merges the series units and compares their total length,
which is 0.26 % (RV), 0.31 % (RK) and 0.25 % (RS) short of the schematic's,
within the 1 % tolerance. The schematic is unchanged.

Routing
-------

Each strip, gate and guard ring is taken up on Metal3 to a Metal2 track in
the channel above its row, and every net that joins two channels or is a
port runs up a Metal4 spine in the region between the bank and the
transistors. The ports are labelled on their spines at the north edge.
The start-up capacitors CP and CS are placed over the spine region. Their
bottom plates sit on the vdd spine, and each top plate is taken on
TopMetal1 past the plate's edge and down to the pullup or sense spine.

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
     - 65 devices and 9 ports match
   * - LU.b, project check
     - worst distance from N+ to a tie 1.44 um
   * - wiring capacitance (islet_bias.wiring_fF)
     - 1612 fF, of which 981 fF on vss and 253 fF on vdd
   * - start-up to 5 %, bias bench, worst of the five cases, extracted
     - 0.48 us (tt), 0.70 us (ss_cold), 0.48 us (ff_hot), limit 1 us
   * - the same on the schematic
     - 0.36 us (tt), 0.36 us (ss_cold), 0.37 us (ff_hot)

The worst start-up is the 1 us supply ramp at ss_cold, 0.70 us against
0.18 us on the schematic. The sense node carries 62 fF of wiring against
the 18 fF of CS, so less of the ramp couples onto sense and the kick starts
late. With the wiring capacitance of sense taken out of the extracted
netlist, the same case reads 0.33 us, and with all wiring capacitance taken
out 0.26 us. The power-down release (0.52 us at ss_cold) is slowed by the
other nodes rather than by sense. If you need more margin, shorten the
sense routes first: MS1, MS4, MV2, MS5, MS6 and MK4 can move next to the
spine region, and CS can sit beside them.

The flag follows the settled tail later than on the schematic: ok_us is
0.37 us (tt), 0.44 us (ss_cold) and 0.29 us (ff_hot), against 0.01 us or
less on the schematic. The 5 us dip to 1.5 V now moves the tail current
out of its 5 % band, and it returns within 0.40 us.
