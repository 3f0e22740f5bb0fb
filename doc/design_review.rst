Design review
=============

The plan of islet was reviewed before design work began, by working concrete
cases through it: headroom, range, stability and start-up at the worst corner,
the logic's sequences and the CPU time of the longest run. Each finding below
was shown with a failing case, and the plan was changed to remove it. No limit
of the specification was eased.

The column "covered" says whether the test or run that covers a finding exists
today. Where it does, the run is part of ``signoff run signoff/islet.toml``
unless stated otherwise.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run, covered
   * - R1
     - A search that keeps a bit while the output still moves the sign's way
       truncates. A raw offset of 20.99 LSB ends at code 20 with 0.99 LSB
       left, about 114 uV at ff_hot, against 150 uV for the whole budget.
     - high
     - A half-LSB sink on the tap bus is on during the magnitude search only,
       on the side opposite the trim, so the search rounds.
     - Now: the cal bench with 4 and 8 mismatch samples at tt (function_tt,
       offset rows), and the Icarus cases at 20.99 and 21.4 LSB. Later: a
       model sweep of the offset across one LSB at ff_hot.
   * - R2
     - The output pole faces the fixed 10 pF while the UGB follows the
       passive corners, so phase margin is lowest at ff_hot with bcs
       passives, not at ss_cold.
     - high
     - Output pole placed at 25 MHz or more (200 uA in the output device),
       phase margin judged at every corner.
     - Now: the loop bench at tt, ss_cold and ff_hot. Later: the crossing
       run ff at 3.0 V and 85 C.
   * - R3
     - The pair's gate-drain overlap alone puts 55 to 73 fF on each
       stage-one node, and with the rest the stage-one pole falls to 20 to
       29 MHz.
     - high
     - NMOS cascodes above the pair keep its overlap off the stage-one
       nodes. Rz tracks the stage-one pole because both are rppd.
     - Now: the loop bench with junction areas and the estimated wire loads
       of ``spice/islet_analog.spice`` at all three corners.
   * - R4
     - Trim units matched to 0.5 % give a 3 sigma step of 0.65 LSB at the
       MSB, above the DNL budget.
     - medium
     - Units of 72 um2 of gate at gm/Id near 5, and DNL budgeted on the steps
       that a 6 sigma offset reaches.
     - Later: a trim step bench with mismatch samples at the 31 to 32 and 15
       to 16 steps, and the model's linearity record. Listed in
       signoff/pending.
   * - R5
     - The noise integrated in each decision is about 11 uV rms, which the
       first decision-noise budget did not hold, and a transient run cannot
       show it.
     - medium
     - Integration of five cycles a decision, and the decision noise stated
       as an estimate from .noise.
     - Now: the noise bench prints ``decision_uv``, three sigma of the input
       noise weighted by the integration window, and every cal run adds it
       to its offset figure (C3 below).
   * - R6
     - With the clock stopped during a decision, or an en pulse shorter than a
       cycle, the logic never saw the power-down and stored a code from a
       restarted analog.
     - high
     - A flag set asynchronously by en going low, cleared only at the start
       of a calibration and checked before each strobe and at the end.
     - Now: the Icarus cases with the clock stopped in the MSB decision and a
       40 ns en pulse (``tests/logic``), run by ``make test``.
   * - R7
     - With vdd up and vdd_logic at 0 V the shifters settled on mismatch, so
       the amplifier could come up running, and the logic could calibrate an
       analog that was still ramping.
     - high
     - Shifters with a defined low output without vdd_logic, pd_n as the
       shifted enable, and bias_ok holding the calibration off.
     - Now: the current bench with vdd_logic at 0 V and the bias bench with
       vdd_logic late.
   * - R8
     - The 9 pF mirror line, recharged by a few uA, needed about 1.3 us at
       ss_cold, past the 1 us start-up and 2 us wake-up.
     - medium
     - A follower boost charges the line, and the wake bench starts from the
       state a long power-down leaves.
     - Now: the bias bench (judged on the tail current) and the wake bench at
       every corner. The bias bench loads the line with copies of the tail
       and trim devices, not yet with the pair and trim leaves. The PMOS
       gate line vbp was found to be the slower one at ss_cold and now
       carries four times the core current (see the design notes).
   * - R9
     - An edge kick gives a few nA on a 1 ms ramp, and no diode stack
       conducts at 3.0 V ss_cold and turns off at 3.6 V ff_hot.
     - medium
     - A sensing start-up that draws about 0.3 uA while the cell runs and
       nothing in power-down.
     - Now: the bias bench with 1 us and 1 ms ramps and a dip to 1.5 V at
       every corner.
   * - R10
     - The LSB is PTAT, so the range of 12.2 mV at 27 C falls to 9.5 mV at
       -40 C, and the untrimmed sigma left out the second stage.
     - low
     - Range stated at each corner in the datasheet, and the untrimmed sigma
       budgeted at 1.0 mV with the second stage.
     - Now: the raw bench with 8 mismatch samples at every corner.

Findings of a second review
---------------------------

These cases came from a second reading of the plan. Each was checked against
the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 5 45 15 35

   * - case
     - failing case
     - status
     - resolution
   * - C1
     - The DC gain row asks for the extracted core, but the loop bench runs
       on the six schematic leaves, so layout parasitics on the stage-one
       nodes and on the gain would go unseen.
     - not built yet
     - The drawn islet_pair and islet_trim do not exist yet. When they do,
       the loop deck must take their netlists extracted in the same CI run
       and report its figures as extracted. The row stays in signoff/pending
       until then.
   * - C2
     - The two layout rules that the specification asks to measure in an own
       script (LU.b at 20 um and the wide-metal spacings) had been left to the
       kit's deck alone, so a tie 25 um from an N+ area could slip through.
     - not built yet
     - A Tcl script that measures both rules on the drawn leaves and fails
       on a violation is part of the layout work, and is listed in
       signoff/pending.
   * - C3
     - The cal bench judges a noise-free transient offset against the full
       150 uV, although the budget needs up to 29 uV of decision noise.
     - fixed
     - After each cal run, ``benches/cal_noise.tcl`` runs the noise bench's
       follower through .noise in the same folder, with the same corner,
       models and seed, and reports ``vos_uv`` as the absolute transient
       offset plus the three-sigma decision noise. The offset rows judge that
       sum at every corner and sample.
