Model records
=============

Three records are too long for CI and run on the real-number model instead,
with its parameters taken from the block simulations of the model bench at each
corner (islet_pair and islet_trim extracted, nominal devices). ``make records``
runs them. It first runs the model and cal benches at tt, ss_cold and ff_hot
through ``signoff sim``, takes the model's parameter file of each corner and
the decision noise that the cal bench's post step finds by .noise, and then
runs model/records/islet_records.sv in Icarus. scripts/records_measure.tcl
holds the measurements, which tests/records/run.tcl tests on known answers.

The figures below are from ``make records`` on commit e649b8a, whose circuits are those of a76fcfb, with all
six leaves extracted. It took 7 min 14 s, of which 163 s were the bench runs.

Trim transfer
-------------

Every code from -127 to +127 is applied to a copy of the model's trim array,
and the input that it nulls is found through the pair's tanh. The LSB is the
end-point slope, the DNL the largest step error and the INL the largest
deviation from the end-point line.

========= ========= ============ =========== ===========
corner    LSB       range        DNL         INL
========= ========= ============ =========== ===========
tt        99.9 uV   ±12.74 mV    +0.017 LSB  +0.416 LSB
ss_cold   79.3 uV   ±10.11 mV    +0.017 LSB  +0.402 LSB
ff_hot    120.1 uV  ±15.31 mV    +0.018 LSB  +0.424 LSB
========= ========= ============ =========== ===========

The bow of the INL comes from the pair, whose current follows tanh of the
input. A trim of k LSB nulls 2·n·UT·atanh(k·LSB/(2·n·UT)), about 1 LSB above
the straight line at full code, and the end-point line leaves about 0.4 LSB
at mid-range. The search finds the code whose null is nearest, so the bow does
not add to the residual offset. The weights come from one nominal run of the
trim block, so the DNL holds no mismatch. The mismatch of the steps is judged
on transistors by the trim_step rows (15 to 16 and 31 to 32, up to 27.7 uV of
the 35 uV budget in the 18 of 24 runs that completed in the sign-off run of
a76fcfb) and by the trim leaf's carry row.

The range at ss_cold, ±10.1 mV at -40 C, covers more than 6 sigma of the
untrimmed offset (1.0 mV sigma in the offset budget, 30 to 1707 uV in the 24
raw samples of sign-off).

Residual across one LSB at ff_hot
---------------------------------

The raw offset is swept from 20 to 21 LSB in 101 steps at ff_hot, the corner
with the largest LSB, across the case that the design review found truncated
(20.99 LSB). Each step calibrates from reset.

======================================= =============================
run                                     worst residual
======================================= =============================
no decision noise                       61.9 uV (0.52 LSB)
14.1 uV rms of decision noise           72.6 uV (0.60 LSB)
======================================= =============================

Without noise the residual stays near half an LSB. The half sink weighs
0.470 LSB in the trim block run at ff_hot, so the rounding point lies a little
below the half, and the comparator's offset (-0.26 mV at out) moves it
further. The
search rounds, so the case of 20.99 LSB now ends at code 21.

A thousand calibrations
-----------------------

At each corner, 1000 raw offsets are drawn from a normal distribution of
1000 uV sigma (the offset budget's, above the spread of the sign-off samples)
with seed 2026, and each calibration draws its own decision noise of the
corner's rms (one third of the cal bench's three-sigma figure).

========= ============== ===================== ======================
corner    decision noise within 150 uV         worst residual
========= ============== ===================== ======================
tt        13.8 uV rms    1000 of 1000 (100 %)  -98.6 uV
ss_cold   12.7 uV rms    1000 of 1000 (100 %)  -78.5 uV
ff_hot    14.1 uV rms    1000 of 1000 (100 %)  -96.3 uV
========= ============== ===================== ======================

No calibration failed. The model holds no trim mismatch and no offset of the
preset, so these residuals leave out the DNL and preset terms of the offset
budget, which the offset rows judge on transistors with eight mismatch samples
at each corner.
