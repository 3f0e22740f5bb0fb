islet_ctrl through the stock flow
=================================

The calibration logic islet_ctrl is taken from its SystemVerilog source to a
routed layout by the stock OpenROAD flow (ORFS) with its ihp-sg13g2 platform.
Yosys reads the source with read_slang. You run the flow with ``make flow``,
which runs ``scripts/flow.tcl``. The script builds everything afresh under
``build/flow``, with the flow's log in ``build/flow/make.log``, and then
measures the routed block. It prints three figures, which the ``flow`` bench
of ``signoff/islet.toml`` gives to sign-off:

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - figure
     - meaning
     - limit
   * - violations
     - detailed router's violations, antenna violations and unrouted nets
     - at most 0
   * - setup_ns
     - worst setup slack over both corners, with derate
     - at least 0 ns
   * - hold_ns
     - worst hold slack over both corners, with derate
     - at least 0 ns

The script exits non-zero when the flow or a measurement fails, when a report
is missing, or when a line that it reads holds no number. ``tests/flow/run.tcl``
tests the reading of the reports on the fixtures in ``tests/cases``.

Floorplan
---------

The flow settings are in ``flow/config.mk``. The die is 140 um by 140 um. The
core is inset by the 17.5 um that the platform's power ring needs, which the
flow snaps to the rows at (17.76, 18.90), and holds 27 rows. The placement
density is 0.55. The flow places the pins on Metal2 and Metal3 and routes on
Metal2 to Metal5.

The settings below differ from the platform's defaults:

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - setting
     - value
     - reason
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - the Liberty fanout limit of 8 binds the clock tree too
   * - MAKE_TRACKS (``flow/make_tracks.tcl``)
     - 0.48 um in x, 0.42 um in y on Metal1 to Metal5
     - the platform's tracks miss the cells' grid
   * - FASTROUTE_TCL (``flow/fastroute.tcl``)
     - layer adjustment 0.3
     - with the tracks above, routing takes a third of the time
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - decap cells are only clean when placed before detailed routing
   * - HOLD_SLACK_MARGIN
     - 0.1 ns
     - the flow times both corners in one session, and the measurement
       times each alone, which can differ by some tens of ps

Constraints
-----------

The constraints are in ``flow/islet_ctrl.sdc``. The flow and the measurement
read the same file, so the flow repairs against the same derate.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - ports
     - constraint
   * - clk
     - 250 ns (4 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold
   * - test, cmp
     - input delay 62.5 ns (a quarter of the period) at most, 0 ns at least
   * - every output
     - output delay 62.5 ns at most, 0 ns at least, load 10 fF
   * - rst_n, en, bias_ok
     - 125 ns at most to any endpoint, no hold or removal check
   * - every input
     - driven by sg13g2_buf_4
   * - every cell and net
     - derate 0.95 early, 1.05 late

rst_n and en clear registers and gate outputs with no clock edge, and bias_ok
enters a two-stage synchroniser, so no clock edge bounds their arrival. Their
paths are bounded to half a period instead of being made false. Releasing
rst_n or en next to a clock edge is safe. The registers that they clear keep
their values until bias_ok has passed the synchroniser, except the wake
counter, whose first count then falls on that edge or the next. This moves
ready by one cycle, as any timing of en against the clock does.

Corners and derate
------------------

The flow repairs the slow corner (sg13g2_stdcell_slow_1p08V_125C) and the
fast corner (sg13g2_stdcell_fast_1p32V_m40C) together. After routing, the
script opens one OpenROAD session for each corner with only that corner's
Liberty loaded, reads the parasitics that the flow extracted with the
platform's OpenRCX rules, propagates the clock, and derates cells and nets by
5 % (0.95 early, 1.05 late). The platform has one set of extraction rules, so
both corners use the same parasitics. A session fails if a driver that has a
load has no parasitics. The dummy loads that the clock tree builder adds have
open outputs and are left out of that check.

The router's count is the last one in its log, and its marker report
(``5_route_drc.rpt``) must list as many markers. Antenna violations are counted
by check_antennas, and unrouted nets are the signal nets with more than one pin
and no wire. These two do not depend on the corner, and the larger of the two
readings is taken. The sessions also list any violator of the Liberty limits
on slew, capacitance and fanout.

Results
-------

These figures are from ``make flow`` on commit 1f5616b, and the three
printed figures were also read by ``signoff sim signoff/islet.toml flow
--corner tt``. The flow took about 2 minutes on 2 cores.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - figure
     - slow
     - fast
   * - cells, without fill
     - 313
     - 313
   * - cell area, um2
     - 4656
     - 4656
   * - core utilisation
     - 44 %
     - 44 %
   * - worst setup slack, ns
     - 61.394
     - 62.038
   * - worst hold slack, ns
     - 0.376
     - 0.130
   * - router violations
     - 0
     - 0
   * - antenna violations, unrouted nets
     - 0, 0
     - 0, 0
   * - Liberty limit violators
     - none
     - none

The 313 cells are 44 registers, 9 clock buffers, 4 dummy clock loads, 213
logic cells and 43 buffers from the resizer (21 at the ports, 19 from design
repair and 3 for hold). The worst setup slack
comes from the bound on rst_n to the output half, 125 ns less the 62.5 ns
output delay less 1.1 ns of logic. The clocked paths have more than 180 ns of
slack. The worst hold slack is the wake counter's bit 3 feeding itself at the
fast corner.
