What sets the input noise
=========================

Two figures depend on the amplifier's noise. The stretch row asks for at
most 30 nV/rtHz at 10 kHz in normal operation (noise bench). The offset
rows count three sigma of the noise of one calibration decision, which the
decision noise bench takes with .noise in the preset state and weights by
the sinc squared of the 1.25 us integration window. The plan's offset
budget gives that term 29 uV.

Noise by device group
---------------------

To break both figures down by device group, run::

    make noise_parts
    make noise_parts NOISE_CORNERS=ss_cold_bcs,ff_low_hot_wcs

The target runs the bench noise_parts of ``benches/crossings/crossings.toml``
(``scripts/noise_parts.tcl``) with ``signoff sim`` at tt, ff_hot and
ss_low_hot_wcs (ss, 3.0 V, 85 C, wcs passives) unless you name other
corners, and prints one table a corner. The script keeps the circuit and
the sweep of ``benches/noise.sp`` and ``benches/decision_noise.sp``, asks
.noise for a summary at every point, and reads each device's share of the
output noise from the noise1 plot. It refers every share to the input by
the bench's own gain and sums the shares by group, at 10 kHz and over the
decision window with the decision noise bench's weight. Each run folder
also holds ``follower_parts.dat`` and ``preset_parts.dat``, the input
density of every group over frequency.

The kit's PSP and r3_cmc devices report under the name of the device
inside the kit's subcircuit (``onoise_n.xdut.xstage2.xmnl.nsg13_hv_nmos``),
with one more vector for each noise source. Two of the PSP sources are
both named ``_flicker``, so the script reads only the device's own vector.
The drawn leaves come renumbered from extraction, so their devices are
grouped by the nets they connect.

The script fails when the devices' shares do not add up to the output
density within 1 % at every point of the sweep, and when an rppd of 2 um by
26 um without current does not show 4kTR within 5 %. On every run below the
shares added up within 0.0001 % and the rppd showed 1.000 of 4kTR.

Both benches hold code zero, where every trim sink is steered to vdd, so
the trim array shows almost no noise. In a search the sinks of the tried
code feed the loads. At ss_low_hot_wcs on commit 97718d0 the decision
noise rises from 54.4 uV at code zero to 54.6 uV at code 16 and 57.0 uV at
full scale.

As built
--------

The table gives the input density at 10 kHz and the decision noise (three
sigma) of each group, from the noise_parts bench on commit 4018539, which
holds the second stage as built (``signoff sim
benches/crossings/crossings.toml noise_parts --corner
tt,ff_hot,ss_low_hot_wcs -j 2``). Groups below 1 uV everywhere are summed
as the rest (pair tail, comparator, trim array, level shifters, bench
controls).

.. list-table::
   :header-rows: 1

   * - group
     - 10 kHz, tt, nV/rtHz
     - 10 kHz, ff_hot
     - 10 kHz, ss_low_hot_wcs
     - decision, tt, uV
     - decision, ff_hot
     - decision, ss_low_hot_wcs
   * - input pair (M1, M2)
     - 22.1
     - 23.3
     - 25.7
     - 26.0
     - 27.1
     - 30.7
   * - folding sources (MPL, MPR)
     - 13.6
     - 14.6
     - 17.5
     - 21.2
     - 22.0
     - 27.3
   * - NMOS mirror (MNL, MNR)
     - 17.1
     - 18.0
     - 22.0
     - 19.7
     - 20.4
     - 25.4
   * - bias cell
     - 0.3
     - 0.3
     - 0.5
     - 14.0
     - 12.0
     - 21.1
   * - input and shunt switches
     - 3.1
     - 3.2
     - 4.5
     - 12.8
     - 13.4
     - 18.6
   * - output stage (MO, MS, Rz, Cc)
     - 0.0
     - 0.0
     - 0.1
     - 8.4
     - 7.4
     - 11.7
   * - stage-two degeneration (RSL, RSR)
     - 4.2
     - 4.2
     - 5.3
     - 7.9
     - 8.0
     - 10.2
   * - reference source, 1 kohm
     - 0.0
     - 0.0
     - 0.0
     - 7.7
     - 8.4
     - 8.4
   * - stage-two input pair (MIL, MIR)
     - 6.3
     - 6.5
     - 7.9
     - 6.4
     - 6.6
     - 8.1
   * - pair loads, rppd
     - 2.9
     - 2.9
     - 3.6
     - 5.5
     - 5.5
     - 6.9
   * - stage-two local bias
     - 0.2
     - 0.3
     - 0.2
     - 5.2
     - 4.5
     - 7.3
   * - Miller and preset switches
     - 0.0
     - 0.0
     - 0.0
     - 4.0
     - 3.5
     - 6.9
   * - stage-two cascodes and tail
     - 0.6
     - 0.6
     - 0.8
     - 1.5
     - 1.5
     - 2.3
   * - pair cascodes (MCL, MCR)
     - 0.5
     - 0.5
     - 0.7
     - 0.5
     - 0.6
     - 0.8
   * - input source, 1 kohm (noise bench only)
     - 4.1
     - 4.5
     - 4.5
     -
     -
     -
   * - the rest
     - 0.1
     - 0.1
     - 0.1
     - 0.4
     - 0.4
     - 0.7
   * - total
     - 32.6
     - 34.3
     - 40.0
     - 46.7
     - 47.6
     - 60.4

At 10 kHz the density is flicker noise of the input pair, the NMOS mirror
and the folding sources. The decision window reaches to about 1 MHz, so in
a decision thermal noise carries more than flicker noise. At
ss_low_hot_wcs the bands below 10 kHz, from 10 kHz to 100 kHz, from
100 kHz to 1 MHz and above 1 MHz give 29, 25, 38 and 25 uV, added as
squares. The folding sources and the mirror are the second stage's
current sources, whose current noise reaches the input divided by the
degenerated gm of the stage-two inputs (about 11 uS) and by the first
stage's gain.

The bias cell adds nothing at 10 kHz, but 12 to 21 uV to a decision. Its
noise on vbp is copied by MB1 into the local sink line nb, and the output
sink MS, 40 times the local diode, puts it into out as a current, where it
peaks near 3 MHz. With MS's gate held at a noiseless copy of nb, the
decision noise at ss_low_hot_wcs fell from 60.4 to 56.3 uV, while a
noiseless gate for the tail MT2 or for the cascode bias MB7 changed
nothing.

The output stage and the Miller switches add their share above 1 MHz,
where the follower's gain falls and the bench refers noise that enters at
out to the input through that gain. This part grows with the upper end of
the sweep (58.3 uV up to 10 MHz, 60.4 uV up to 100 MHz and 63.6 uV up to
1 GHz at ss_low_hot_wcs). In a decision the loop is open and out integrates
on its load, so the bench probably overstates this part. The bench was
left unchanged.

The second stage as changed
---------------------------

Commit 97718d0 changes the second stage's current sources as below.

.. list-table::
   :header-rows: 1

   * - devices
     - as built
     - now
     - reason
   * - MNL, MNR
     - 4u/4u, sources on vss
     - 2u/2u, each source on a 1u by 462u rppd (RML, RMR, about 120 kohm)
     - The degeneration (gm R about 3) divides a mirror device's flicker
       noise by about 16 and its thermal noise by about 3, so a quarter of
       the old gate area is enough, and the mirror's pole stays high.
   * - MB5, the diode of ncas
     - source on vss
     - source on a 1u by 924u rppd (RNC, about 240 kohm)
     - ncas rises by twice the mirror's drop, so the mirror can still sink
       the 10 uA of a slew.
   * - MPL, MPR
     - 20u/4u
     - 28u/5.6u
     - Twice the gate area at the same W/L lowers their flicker noise. The
       larger load on vbp adds about 0.07 us to the wake at ss_cold.

The folding sources get no degeneration, because MPR and its cascode MPCR
share the output device's VSG (0.64 V at ff_hot), and both already leave
less than 0.1 V above their Vdsat at ff_hot. A larger mirror with a
low-impedance gate drive, as proposed after the earlier trials, was not
needed, since the degenerated mirror has a quarter of the old gate area.

The breakdown on commit 97718d0, from ``make noise_parts``:

.. list-table::
   :header-rows: 1

   * - group
     - 10 kHz, tt, nV/rtHz
     - 10 kHz, ff_hot
     - 10 kHz, ss_low_hot_wcs
     - decision, tt, uV
     - decision, ff_hot
     - decision, ss_low_hot_wcs
   * - input pair (M1, M2)
     - 22.1
     - 23.3
     - 25.7
     - 26.0
     - 27.1
     - 30.7
   * - folding sources (MPL, MPR)
     - 11.5
     - 12.1
     - 14.8
     - 19.4
     - 19.8
     - 24.9
   * - bias cell
     - 0.3
     - 0.4
     - 0.5
     - 13.1
     - 11.1
     - 20.1
   * - input and shunt switches
     - 3.1
     - 3.2
     - 4.5
     - 12.8
     - 13.4
     - 18.6
   * - NMOS mirror (MNL, MNR, RML, RMR)
     - 7.2
     - 7.6
     - 9.3
     - 9.0
     - 9.2
     - 11.6
   * - output stage (MO, MS, Rz, Cc)
     - 0.0
     - 0.0
     - 0.1
     - 8.3
     - 7.8
     - 11.0
   * - stage-two degeneration (RSL, RSR)
     - 4.2
     - 4.2
     - 5.3
     - 7.9
     - 8.0
     - 10.2
   * - reference source, 1 kohm
     - 0.0
     - 0.0
     - 0.0
     - 7.7
     - 8.4
     - 8.4
   * - stage-two input pair (MIL, MIR)
     - 6.3
     - 6.5
     - 7.9
     - 6.4
     - 6.6
     - 8.1
   * - pair loads, rppd
     - 2.9
     - 2.9
     - 3.6
     - 5.5
     - 5.5
     - 6.9
   * - stage-two local bias
     - 0.1
     - 0.1
     - 0.2
     - 5.3
     - 4.7
     - 7.3
   * - Miller and preset switches
     - 0.0
     - 0.0
     - 0.0
     - 4.0
     - 3.7
     - 6.5
   * - stage-two cascodes and tail
     - 0.3
     - 0.3
     - 0.4
     - 1.2
     - 1.2
     - 1.9
   * - pair cascodes (MCL, MCR)
     - 0.5
     - 0.5
     - 0.7
     - 0.5
     - 0.6
     - 0.8
   * - input source, 1 kohm (noise bench only)
     - 4.1
     - 4.5
     - 4.5
     -
     -
     -
   * - the rest
     - 0.1
     - 0.1
     - 0.1
     - 0.3
     - 0.3
     - 0.4
   * - total
     - 27.7
     - 29.1
     - 33.4
     - 42.1
     - 42.7
     - 54.4

The mirror's share of a decision fell from 25 to 12 uV at ss_low_hot_wcs
and the folding sources' from 27 to 25 uV. At 10 kHz the mirror fell from
22 to 9 nV/rtHz, so the stretch row is now met at every corner.

Figures of the locked rows
--------------------------

``signoff run signoff/islet.toml -j 2`` on commit 97718d0 ended SIGNOFF
PASS, with the planted faults caught, in 42 min. In its 24 runs of the
offset row the decision noise was 37.4 to 44.0 uV. The figures as built
come from ``signoff sim`` of the same benches on commit 217a19a, the
decision noise from the noise_parts bench on commit 4018539, and the offset
and the model's agreement from the README's CI run.

.. list-table::
   :header-rows: 1

   * - figure
     - as built
     - commit 97718d0
   * - input noise at 10 kHz, tt, ss_cold, ff_hot, nV/rtHz
     - 32.6, 29.0, 34.3
     - 27.7, 24.9, 29.1
   * - decision noise, nominal devices, tt, ss_cold, ff_hot, uV
     - 46.7, 42.9, 47.6
     - 42.1, 38.9, 42.7
   * - offset after calibration, 8 samples at each corner, uV
     - 47.9 to 100.5
     - 44.2 to 88.8
   * - phase margin, tt, ss_cold, ff_hot, deg
     - 69.6, 72.3, 65.7
     - 68.8, 72.7, 64.0
   * - preset follower's phase margin, tt, ss_cold, ff_hot, deg
     - 70.8, 73.7, 66.6
     - 69.9, 74.0, 65.0
   * - unity-gain frequency, worst (ss_cold), MHz
     - 5.51
     - 5.48
   * - wake-up, tt, ss_cold, ff_hot, us
     - 0.96, 1.73, 0.67
     - 1.05, 1.81, 0.73
   * - supply current, tt, uA
     - 281.9
     - 281.6
   * - model against transistors, wake-up, %
     - 4.8 to 9.5
     - 1.7 to 2.5

At the four crossings of doc/crossings.rst the loop bench gives 65.4 to
74.7 deg of phase margin and 4.70 to 8.34 MHz, the preset follower 66.5 to
76.7 deg, and the wake-up takes 0.74 to 1.28 us (``signoff sim
benches/crossings/crossings.toml loop preset_loop wake``, commit 97718d0).

Decision noise at the crossings
-------------------------------

The table gives three sigma of the decision noise at each crossing, with
nominal devices and over seed 11's draw of eight samples (``signoff sim
benches/crossings/crossings.toml noise_parts --corner CROSSING --samples 8
--seed 11 -j 2``), as built (commit 4018539) and now (commit 97718d0).

.. list-table::
   :header-rows: 1

   * - crossing
     - as built, nominal, uV
     - as built, seed 11
     - now, nominal
     - now, seed 11
   * - ss, 3.0 V, -40 C, bcs
     - 38.1
     - 37.6 to 39.6
     - 34.4
     - 34.2 to 35.7
   * - ff, 3.0 V, 85 C, bcs
     - 49.8
     - 49.3 to 51.4
     - 44.8
     - 44.5 to 46.2
   * - ff, 3.0 V, 85 C, wcs
     - 57.5
     - 56.8 to 60.0
     - 52.1
     - 51.6 to 54.3
   * - ss, 3.0 V, 85 C, wcs
     - 60.4
     - 59.8 to 62.7
     - 54.4
     - 54.0 to 56.5

Sample by sample, the term falls by 5.6 to 6.4 uV at ss, 3.0 V, 85 C and
by 5.1 to 5.7 uV at ff, 3.0 V, 85 C, both with wcs passives. With seed 11's
draw the calibration left 134.5 and 127.3 uV there as built. If the
transient part stays as it was, these become about 128 and 122 uV, which
leaves 22 and 28 uV below the 150 uV limit, short of the 30 uV aimed at.
The new devices change the mismatch draw of the second stage, so only the
cal runs at the crossings on this design can give the figures.

What was tried and not kept
---------------------------

An rppd between nb and the gate of MS, to keep the bias cell's noise out
of the output, took 1.2 to 2.8 uV off a decision at the hot crossings with
wcs passives. In a trial before commit 621ebc7, 520 kohm (a pole near
460 kHz) raised the wake-up to 1.20 us at tt and 1.24 us at ff_hot, and the
model of the wake-up, which does not follow the slow sink, missed the
transistors by 20 % and 39 % (limit 15 %). With 130 kohm (near 2 MHz) the
wake-up and the model held, but the offset row failed on commit ee9a4d0
(``signoff run signoff/islet.toml -j 2``, stopped after the cal runs):
226.4 and 199.3 uV at tt samples 1 and 4, 239.2 uV at ss_cold sample 3, and
ff_hot sample 1 stopped with a time step too small at 6.63 us.

Each preset brings out back from the previous trial's swing of up to
1.6 V, which reaches the filtered gate through MS's gate-drain capacitance.
The gate is still recovering when the integration starts, so out first
moves by up to 120 mV against the residual, and a decision on a small
residual comes out wrong. Repeated with MS's gate on nb, tt sample 1 gave
-9.5 uV, ss_cold sample 3 gave -40.2 uV, and ff_hot sample 1 completed
with -39.2 uV. Commit 97718d0 drives MS from nb as built. A filter of the
sink line must keep no memory of a decision, and every such filter also
slows the wake-up.

With MB5 degenerated by the same 120 kohm as the mirror, the cascode sat
too low for twice the mirror's current, the slew of the wake-up slowed,
and the wake-up took 2.07 us at ss_cold. RNC is twice the mirror's
resistor for that reason.

Three earlier trials enlarged the second stage's sources without
degeneration, each on a copy of commit 611236d with islet_stage2's netlist
edited:

.. list-table::
   :header-rows: 1

   * - MPL and MPR
     - MNL and MNR
     - noise at tt, nV/rtHz
     - noise at ff_hot, nV/rtHz
     - phase margin at ff_hot, deg
     - wake at ss_cold, us
   * - 20u/4u (as built)
     - 4u/4u (as built)
     - 32.6
     - 34.3
     - 65.7
     - 1.73
   * - 40u/8u
     - 8u/8u
     - 28.0
     - 29.4
     - 55.4
     - 2.02
   * - 28u/5.6u
     - 8u/8u
     - 28.6
     - 30.0
     - 55.9
     - 1.87
   * - 40u/8u
     - 4u/4u
     - 31.0
     - 32.5
     - 64.8
     - 1.98

A mirror of four times the area put its own pole near the crossing and
took about 10 deg of phase margin at ff_hot, and the larger PMOS sources
loaded vbp, which sets the wake-up at ss_cold.

What is left
------------

At ss_low_hot_wcs the input pair and its input and shunt switches now give
44 % of the decision's variance, the folding sources 21 % and the bias
cell, through MS, 14 %. The pair and the switches are in islet_pair. The
folding sources have no headroom for degeneration under the output
device's VSG. The 30 uV margin would need a decision noise of about 45 uV
at ss_low_hot_wcs if the transient part stays near 74 uV. That takes a
third of the remaining variance away, as much as every other group of the
second stage holds today, the bias cell's path through MS included.
