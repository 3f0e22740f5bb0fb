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
     - The cal bench with 4 and 8 mismatch samples at tt (function_tt,
       offset rows), the Icarus cases at 20.99 and 21.4 LSB, the rounding
       cases of the logic bench around the model, and the model's sweep
       from 20 to 21 LSB at ff_hot (doc/records.rst, 63.1 uV worst).
   * - R2
     - The output pole faces the fixed 10 pF while the UGB follows the
       passive corners, so phase margin is lowest at ff_hot with bcs
       passives, not at ss_cold.
     - high
     - Output pole placed at 25 MHz or more (200 uA in the output device),
       phase margin judged at every corner.
     - Now: the loop bench at tt, ss_cold and ff_hot, and the crossings in
       doc/crossings.rst, ff at 3.0 V and 85 C among them.
   * - R3
     - The pair's gate-drain overlap alone puts 55 to 73 fF on each
       stage-one node, and with the rest the stage-one pole falls to 20 to
       29 MHz.
     - high
     - NMOS cascodes above the pair keep its overlap off the stage-one
       nodes. Rz tracks the stage-one pole because both are rppd.
     - Now: the loop bench at all three corners with the drawn pair and
       trim extracted, and junction areas and estimated wire loads on the
       rest.
   * - R4
     - Trim units matched to 0.5 % give a 3 sigma step of 0.65 LSB at the
       MSB, above the DNL budget.
     - medium
     - Units of 72 um2 of gate at gm/Id near 5, and DNL budgeted on the steps
       that a 6 sigma offset reaches.
     - Now: the trim_step rows of the project's own, 8 mismatch samples at
       each corner judged against the 35 uV DNL term, and the trim leaf's
       own carry row. The model's record of every code at each corner
       (doc/records.rst) holds the nominal weights only. One ngspice run of 80 units at tt, made while the
       trim was drawn and not kept, gave 0.43 % sigma a unit at gm/Id of
       4.7, above the 0.3 % planned, which puts the 3 sigma of the 31 to 32
       step near 0.36 LSB. The 24 fixed samples of each step row pass, the
       worst at 31.8 uV.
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
     - The Icarus cases with the clock stopped in the MSB decision and a
       40 ns en pulse, and the logic bench around the model with the clock
       stopped and a 40 ns pulse at each of seven cycles of a decision
       (``tests/logic``, the logic_bench row). The planted fault
       tests/faults/lost_flag_synchronous.patch sets the flag on a clock
       edge only, and both benches catch it.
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
     - The raw bench with 8 mismatch samples at every corner, and the
       model's record of every code at each corner (doc/records.rst), which
       gives a range of 10.1 mV at ss_cold, stated in the datasheet.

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
     - fixed
     - islet_pair and islet_trim are drawn, and signoff/islet.toml gives
       them layout keys, so every bench, the loop bench included,
       simulates their extraction made in the same run. The wire loads at
       the level above keep only the routes between the leaves and the
       wiring inside the leaves that are not drawn yet.
   * - C2
     - The two layout rules that the specification asks to measure in an own
       script (LU.b at 20 um and the wide-metal spacings) had been left to the
       kit's deck alone, so a tie 25 um from an N+ area could slip through.
     - fixed
     - ``scripts/rules.tcl`` measures both rules on the two drawn leaves and
       fails on a violation, in ``make test``. ``tests/rules.tcl`` draws a
       clean case and one violation of each rule from
       ``tests/cases/rules_cases.tcl`` and checks that each is caught.
   * - C3
     - The cal bench judges a noise-free transient offset against the full
       150 uV, although the budget needs up to 29 uV of decision noise.
     - fixed
     - After each cal run, ``benches/cal_noise.tcl`` runs a .noise deck in
       the same folder, with the same corner, models and seed, and reports
       ``vos_uv`` as the absolute transient offset plus the three-sigma
       decision noise. The offset rows judge that sum at every corner and
       sample. The noise is taken in the preset state since D3.

Findings on the first landing
-----------------------------

The netlists and the waveforms of the cal, loop and wake runs of the first
landing were read, and some benches were run at other corners and with
another mismatch draw. Each finding was fixed at its cause, and no limit was
eased. Notes on the design failures among them are in doc/notes.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case
     - severity
     - fix
     - covering run
   * - D1
     - Phase margin 56.3 deg at ff_hot in CI and 55.4 deg at ss, 3.0 V,
       -40 C with bcs passives; 4.68 MHz at ss, 3.0 V, 85 C with wcs
       passives. The drawn pair lowered ff_hot to 53.7 deg.
     - high
     - Rz raised from about 300 ohm to 2.1 kohm, a left-half-plane zero near
       30 MHz. On the schematic: 68.4 deg at ff_hot, 74.8 deg at ss_cold,
       at least 67.7 deg and 4.82 MHz at the crossings. Extracted: see the
       covering runs.
     - loop and preset_loop rows at every corner (``signoff run``);
       doc/crossings.rst (``make crossings``)
   * - D2
     - With the mismatch draw of seed 7 at ff_hot, sample 70005 stopped
       with "Timestep too small" at the last strobe.
     - high
     - The latch's inner nodes are no longer reset by PMOS switches of their
       own, whose channel charge lifted them 0.46 V above vdd and forward
       biased their junctions. The comparator's decisions, speed and offset
       are unchanged.
     - ``signoff sim signoff/islet.toml cal --corner ff_hot --samples 8
       --seed 7``, kept as a recorded run: all eight samples and the
       nominal run complete, 46.7 to 92.4 uV (commit 611236d, extracted)
   * - D3
     - The decision noise was taken from the follower of normal operation,
       with the series switches and the input source in the path.
     - medium
     - ``benches/decision_noise.sp`` takes .noise in the preset state (cal
       and pre high, gates on the shunt switches and vref's 1 kohm source),
       and the cal runs add its three sigma.
     - every cal run (``decision_uv`` in its post log)
   * - D4
     - The wake bench held code zero, so no trim sink carried current into a
       load on wake.
     - medium
     - The wake bench wakes at code zero, +127 and -127 and judges the
       slowest.
     - wake row at every corner
   * - D5
     - The output-stage gate x rises above vdd as a preset closes after a
       large excursion (3.7 V at 3.3 V at tt, 4.02 V at 3.6 V at ff_hot).
     - medium
     - Not changed. A run with and without the drain junctions on x shows
       that x peaks at the same level, the code and all eight decisions are
       the same, and the strobe levels differ by a constant reverse leakage
       that normal operation sees too.
     - the two runs of sample 70007 at ff_hot, seed 7, in the note on the
       output-stage gate (outside CI)
   * - D6
     - The preset closes a second loop, out through the follower switch to
       the inverting gate, whose stability was not shown.
     - medium
     - ``benches/preset_loop.sp`` breaks that loop at fb, the follower's
       feedback input, which the level above now brings out beside out.
     - preset_phase_margin row of the project's own, at least 55 deg at
       every corner
   * - D7
     - A stopped run printed figures (transient_uv = 0), voided only by the
       error that ngspice reported.
     - medium
     - Every deck checks that its analysis completed (stop time reached,
       sweep complete, each operating point converged) and quits with an
       error before printing.
     - every bench; the stopped run of D2 before its fix

Findings on the landing that met the specification
--------------------------------------------------

The cal bench was run with another mismatch draw and at the crossings, and
every node of a nominal cal run was saved at each corner. The figures of the
fixes are on commit 60782b9, with the pair and trim extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 27 20

   * - id
     - failing case
     - severity
     - fix
     - test or run, covered
   * - F1
     - With the draw of seed 11, tt sample 110005 stopped with "Timestep
       too small" at 11.877 us, the rising strobe of the fourth decision.
       The latch's x2 went from 2.53 V to 4.25 V with vdd at 3.3 V, because
       its input devices sat on a tail switch and x1 and x2 floated while
       strobe was low.
     - high
     - The tail switch and the pa and pb pull-downs are removed. The input
       devices sit on vss and conduct through M9 and M10 during the reset,
       so no latch node floats (doc/notes/latch_tail_float.rst). Decision
       at 5 mV 4.9 to 6.1 ns instead of 7.7 to 9.3 ns, offset unchanged.
     - the cal bench with the draws of seeds 11, 21, 22 and 23 at tt,
       ss_cold and ff_hot (``signoff sim signoff/islet.toml cal --corner
       tt,ss_cold,ff_hot --samples 8 --seed S``, outside CI): all 96 runs
       complete, 40.6 to 114.4, 44.3 to 114.3, 38.9 to 101.5 and 44.2 to
       107.1 uV for the four seeds
   * - F2
     - At the hot low-supply crossings the decision noise was 57 to 63 uV
       at three sigma, twice its budget, and the offset of seed 11's draw
       reached 134.5 uV at ss, 3.0 V, 85 C, wcs.
     - medium
     - The noise was broken down by device group (``make noise_parts``,
       doc/notes/input_noise_stretch.rst). The second stage's NMOS mirror
       is degenerated by rppd, its cascode bias diode too, and the folding
       sources are larger. Decision noise 54.4 uV instead of 60.4 uV at
       ss, 3.0 V, 85 C, wcs, and the input-noise stretch row is met at
       every corner (24.9 to 29.1 nV/rtHz).
     - offset rows at every corner and sample; the cal bench at the four
       crossings with seed 11's draw, in doc/crossings.rst (outside CI)
   * - F3
     - With every node saved, the bias cell's kick node reached 29.7 to
       33.5 V, its pull-up node -13.7 to -16.8 V, the trim's cascode nodes
       up to 4.97 V and the latch's x1 and x2 up to 5.47 V, at every
       corner. Nothing measured it.
     - high
     - The stress bench measures the largest excursion of any node beyond
       the rails and the largest voltage across each device's terminals
       over a whole calibration. The bias cell's long limiter is an rppd
       resistor and its pull-up follows the supply, each trim cascode node
       has a clamp to vcasn (doc/notes/long_channel_charge.rst), and the
       latch is that of F1.
     - node_excursion, hv_device_voltage and lv_device_voltage rows of the
       project's own at every corner: at most 0.39, 3.88 and 1.33 V
       (limits 0.5, 3.96 and 1.45 V)
