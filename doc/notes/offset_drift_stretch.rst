What sets the offset drift
==========================

The stretch row asks for at most 1 uV/C from -40 to 85 C after a
calibration at 27 C, and the design misses it. The trim current is mirrored
from the pair's tail, so its null is proportional to absolute temperature.
That tracks the part of the untrimmed offset that comes from the load
mismatch (n UT dR/R), but not a threshold mismatch of the pair or the second
stage, which hardly moves with temperature. A PTAT null of a threshold
offset A drifts by A/T, 3.3 uV/C for each mV at 27 C.

To split the untrimmed offset, a copy of the drift bench also printed the
offset at code zero at -40, 27 and 85 C for the eight samples at tt
(``signoff sim signoff/islet.toml drift --corner tt --samples 8`` on a copy
of commit 611236d, with the extracted pair and trim). Fitted as A + B T/T0,
with T0 = 300 K, the threshold part A and the PTAT part B are:

.. list-table::
   :header-rows: 1

   * - sample
     - untrimmed offset at 27 C, uV
     - PTAT part B, uV
     - threshold part A, uV
     - A/T0, uV/C
     - drift after calibration, uV/C
   * - 1
     - -657.9
     - 146.1
     - -804.0
     - 2.68
     - 2.91
   * - 2
     - 532.9
     - -144.9
     - 677.8
     - 2.26
     - 2.10
   * - 3
     - 1326.7
     - 132.3
     - 1194.4
     - 3.98
     - 4.04
   * - 4
     - 793.1
     - -114.8
     - 907.9
     - 3.02
     - 3.28
   * - 5
     - 846.6
     - 108.2
     - 738.4
     - 2.46
     - 2.45
   * - 6
     - 278.5
     - 119.6
     - 158.9
     - 0.53
     - 0.61
   * - 7
     - -363.1
     - 66.8
     - -429.9
     - 1.43
     - 1.58
   * - 8
     - 526.5
     - 162.1
     - 364.4
     - 1.21
     - 1.25

A/T0 predicts the drift of every sample within 0.3 uV/C, so the drift is
the threshold part. It is 82 to 98 % of the untrimmed offset except in
sample 6, and the PTAT part is at most 162 uV in any sample. Meeting 1 uV/C
needs |A| under 300 uV in every sample, against a spread of about 700 uV
today, which would take about 25 times the gate area of the pair and of the
second stage's inputs. The way that remains is a null with a part that does
not scale with temperature, such as a second trim source from a
temperature-independent reference, set by a calibration at two
temperatures. That is outside this design, whose trim is by the
specification mirrored from the pair's tail, so no attempt was made. The row
stays listed as missed.

After the repairs of the latch, the bias start-up, the trim cascodes and
the second stage's noise, the sign-off run of commit a4cd9b5 gave 0.76 to
5.83 uV/C over the eight samples at tt, worst in sample 3, six of them above
1 uV/C. The samples are other draws than those above, because the extracted
trim lists its devices in another order and the second stage has new
devices (rppd resistors in its NMOS mirror's sources, a smaller mirror), so
the table was not remade. The untrimmed offset over the eight samples at
each corner spans 271 to 1589 uV on that commit against 251 to 1381 uV on
commit 26858b0. Whether the smaller mirror adds to the threshold part of
that offset or the new draws alone move it has not been separated.
