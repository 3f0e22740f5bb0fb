Redrawn leaf schematics
=======================

The six leaves are drawn schematics in xschem, with wires between the
devices, vdd at the top, vss at the bottom and the reason for each size
beside its device. Up to commit ceaa213 they were typed out by a script
from device lists, one device on a grid with a net label on every pin.
The redrawing changed no device, size or net, and the comparison below
shows it.

What was compared
-----------------

Both sets of schematics were netlisted with ``make netlist``, the old ones
from a clean export of commit ceaa213 and the new ones from a clean export
of the drawn version. A throwaway script, kept outside the repository,
read each pair of ``build/xschem/CELL.spice`` files and compared

* the ``.subckt`` line, port names and port order,
* every device by name: its model, the net on each of its terminals and
  every parameter (w, l, ng, m, and b for the rppd resistors).

Names taken from a vector instance lose their brackets before the
comparison, so ``XRL[5]`` is compared with ``XRL5``. Only islet_pair (the
load strings RL2 to RL16 and RR2 to RR16) and islet_trim (the unit sinks of
bits 1, 2, 3, 5 and 6) use vector instances.

Result
------

Every leaf netlists the same as before. Apart from the ``sch_path`` comment
and the brackets of the vector instances, each new netlist is also the old
one line for line, devices in the same order, which keeps the order in
which the mismatch samples are drawn. ``signoff sim signoff/islet.toml raw
--corner tt`` gave the same eight untrimmed offsets on both, 60 to 2166 uV
with a sigma of 690 uV.

.. list-table::
   :header-rows: 1

   * - leaf
     - devices
     - nets
     - ports
     - renamed by a vector instance
     - result
   * - islet_stage2
     - 35
     - 28
     - 12
     - none
     - same
   * - islet_pair
     - 49
     - 50
     - 16
     - 30
     - same
   * - islet_trim
     - 53
     - 45
     - 26
     - 20
     - same
   * - islet_bias
     - 65
     - 45
     - 9
     - none
     - same
   * - islet_comp
     - 38
     - 27
     - 11
     - none
     - same
   * - islet_ls
     - 13
     - 9
     - 6
     - none
     - same

The nets counted are those on device terminals, the rppd body net
included. The port strobe_n of islet_comp connects to no device, before
and after, so it is not counted.

The swapped Miller switch fault was made again as a patch of the drawn
islet_stage2. In an exported copy, ``patch -p1`` applied it, ``make netlist``
ran, and the netlist differed only in the gates of MQO1 and MQO2.
``signoff sim signoff/islet.toml loop --corner ff_hot`` then gave a phase
margin of -71.6 deg in that copy and 56.3 deg on the drawn schematics
without the patch, against the limit of 55 deg.
