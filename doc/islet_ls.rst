islet_ls layout
===============

.. image:: islet_ls.png

The level shifter is drawn by ``layout/islet_ls.tcl`` with the PDK's Magic
device generators. The cell is 26.5 um wide and 14.2 um high (382 um2), and
the level above places it thirteen times.

The NMOS devices stand in one row above the vss tie strip and the PMOS devices
in one row below the vdd tie strip, with their gate contacts facing the
Metal2 tracks between the rows. The input inverter (MIN, MIP) is at the left
edge, its PMOS in an n-well of its own that is tied to vdd_logic and kept
1.8 um from the vdd well. The pull-downs MN1 and MN2 are two-finger devices
with the drain in the middle. The cross-coupled loads MP1 and MP2 sit above
them, the keeper MK beside them, and the two output buffers at the right end
of the rows, each with one Metal3 line from its NMOS drain to its PMOS drain
that continues to the top edge as the output port.

The tracks of x and xb are split into an NMOS side and a PMOS side, joined by
two Metal3 links at the right end, so that no vertical line crosses another.
The two MIM capacitors stand at the right edge, CXB above the vss strip and
CX below the vdd strip. Each top plate leaves on TopMetal1 to a Metal5 island
beside its bottom plate and drops to its link there.

Building
--------

``make layout`` runs the script in batch Magic and writes
``build/layout/islet_ls.mag`` and ``islet_ls.gds``. ``make pictures`` redraws
``doc/islet_ls.png`` (generated, do not edit it).
``signoff run signoff/islet_ls.toml`` judges the cell, with the shifter's
slowest delay at ss_cold as its own row.
