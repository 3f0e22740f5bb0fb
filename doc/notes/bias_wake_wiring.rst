The drawn bias cell slowed the wake-up of the whole IP
======================================================

Seen in
   The wake bench (``signoff sim signoff/islet.toml wake --corner
   ss_cold``) with islet_bias, islet_comp, islet_ls, islet_pair and
   islet_trim extracted gave 1.96 us at ss_cold, against 1.78 us with
   islet_bias on its schematic and the rest unchanged. The limit is 2 us.
   tt gave 1.14 us and ff_hot 0.81 us. On the bias bench the power-down
   release (cases 3 and 5) settled in 0.53 to 0.56 us, against about
   0.36 us on the schematic.

Cause
   The wake-up is made of three parts. First the core starts: the kick
   pulls core_p down from vdd, and core_n rises once MP1 conducts. Then the
   mirror lines follow, so the tail current and vbn settle and vbp slews
   down from vdd. Only when vbp is near its final value does the second
   stage pull its node x away from vdd, and the output then slews and
   settles. The last part takes about 0.84 us at ss_cold, drawn or not.
   The whole difference lay in the first two parts, and most of it in the
   first. Drawn, core_n left ground 0.13 us later than on the schematic,
   and every later event moved with it.

   core_n and core_p were wired through the spine region, with a track
   from the spine to their devices in each channel. They carried 79 and
   93 fF of wiring, 15 fF of it between the two nets. The kick of about
   2.5 uA had to discharge core_p through its threshold, and core_n then
   had to be charged from MP1. Copies of the ss_cold run with part of the
   wiring removed from the extraction gave the wake-up below (code +127,
   the worst code).

   .. list-table::
      :header-rows: 1

      * - wiring removed
        - wake-up at ss_cold (us)
      * - none
        - 1.961
      * - core_n, 79 fF
        - 1.852
      * - core_p, 93 fF
        - 1.911
      * - between core_n and core_p only, 15 fF
        - 1.918
      * - drive and replica
        - 1.941
      * - pd and pd_n
        - 1.946
      * - degen
        - 1.960
      * - all five core nets
        - 1.841
      * - all the wiring of the cell
        - 1.821

   With no wiring at all the drawn cell still gave 1.82 us, so layout alone
   cannot reach 1.8 us. Strapping the core nets (below) gave 1.92 us with
   the old circuit. A shorter kick resistor starts the core sooner, but a
   kick much larger than the core current pulls core_p below its final
   value. The tail current then overshoots and decays slowly, and the flag
   rises before the tail is within 5 %. RK at 840 um gave 1.71 us on the
   wake bench, but a tail overshoot of 33 % and the flag early in cases 3
   and 5 of the bias bench at every corner. At 1344 um the overshoot was
   4.1 % at ss_cold, too close to the 5 % band. At 1512 um it was 1.2 %,
   and the wake-up was 1.88 us. The rest of the gain must come from the
   vbp line, whose slew sets when x can move.

Fix
   Layout. core_n, core_p and drive no longer have spines. Each runs up a
   Metal4 strap over its own devices, and its tracks run no further than
   those devices span. The script places each strap at the x that adds the
   least track length and keeps it clear of the Metal3 stubs of other nets.
   The device order and the matching are unchanged: the K:1 core pair stays
   common-centroid between its dummies, MP1 and MP2 stay between theirs,
   and RS keeps a dummy on each side. The start-up group and its sense
   tracks do not move.

   Circuit. RK is 1512 um (18 units, about 780 kohm), so the kick is about
   2.8 uA, still near the core current. A second vbp leg runs until ready
   rises: MB3 (4 x 1/4.5 um, gate on vbn) sinks a copy of the line current
   through the switch MB4 (ready_b), and MB5 (4 x 3.2/4 um, a copy of MB2)
   takes it from vdd through the switch MB6 (ready). The line current is
   therefore doubled while the cell starts, at the same vbp, and nothing
   moves when the boost ends. The gate of MB3 is on vbn rather than core_n,
   so the boost adds no load to the core. In power-down vbn is clamped to
   vss and vbp to vdd, so the leg draws no current. The four devices take
   a new row at the top of the transistor area, which had room for it,
   and the cell does not grow.

Figures
   Wake-up from ``signoff sim signoff/islet.toml wake --corner
   tt,ss_cold,ff_hot``, start-up from ``signoff run
   signoff/islet_bias.toml -j 2`` (run.log of each corner under
   ``build/signoff/islet_bias/spec/bias/``), and wiring from
   ``build/extracted/islet_bias.spice`` after ``signoff extract
   signoff/islet_bias.toml``. The times of the parts are from a copy of
   the ss_cold wake run folder (code +127) that saves the bias nodes and
   the tail devices' current, with the extraction of each version put in.

.. list-table::
   :header-rows: 1

   * - figure
     - before
     - after
   * - wake-up, tt / ss_cold / ff_hot (us)
     - 1.14 / 1.96 / 0.81
     - 0.99 / 1.77 / 0.79
   * - ss_cold, core_n within 1 mV (us after release)
     - 1.09
     - 0.70
   * - ss_cold, tail current within 5 % (us)
     - 0.58
     - 0.35
   * - ss_cold, vbp within 1 mV (us)
     - 1.10
     - 1.06
   * - ss_cold, x leaves vdd by 0.3 V (us)
     - 0.82
     - 0.63
   * - ss_cold, output leaves ground (us)
     - 1.12
     - 0.93
   * - start_us, worst case, tt / ss_cold / ff_hot (us)
     - 0.53 / 0.56 / 0.54
     - 0.36 / 0.52 / 0.41
   * - start_us, 1 us ramp (case 1), tt / ss_cold / ff_hot (us)
     - 0.07 / 0.42 / 0.30
     - 0.34 / 0.52 / 0.13
   * - start_us, power-down release (case 5), tt / ss_cold / ff_hot (us)
     - 0.53 / 0.56 / 0.54
     - 0.36 / 0.34 / 0.40
   * - ok_us, tt / ss_cold / ff_hot (us)
     - 0.27 / 0.32 / 0.19
     - 0.27 / 0.33 / 0.19
   * - core_n wiring (fF)
     - 78.8
     - 58.4
   * - core_p wiring (fF)
     - 92.8
     - 56.3
   * - drive wiring (fF)
     - 53.6
     - 18.7
   * - replica wiring (fF)
     - 11.5
     - 10.3
   * - degen wiring (fF)
     - 37.8
     - 33.8
   * - core_n to core_p (fF)
     - 15.2
     - 4.4
   * - vbn / vbp wiring (fF)
     - 58.2 / 63.6
     - 87.8 / 86.0
   * - total wiring (fF)
     - 1539
     - 1542
   * - cell area (um2)
     - 16 071
     - 15 715

Open
   The 1 us supply ramp (case 1) is slower than before at tt and ss_cold,
   and it is now the worst case at ss_cold (0.52 us). drive and vbn rise
   about 0.1 us later during the ramp. Neither the shorter RK nor the boost
   is the cause, because the same case with the old RK length or with the
   boost switched off gave 0.54 and 0.52 us. The ramp case gains from the
   wiring that core_p had to the nets below it. With the 40 fF of core_p
   coupling that the straps removed put back into the extraction, it
   settled in 0.38 us, and with the 10.7 fF to core_n alone in 0.48 us.
   It seems that core_p then lags vdd during the ramp, and MP1 and MP2 turn
   on sooner. A capacitor from core_p to vss would slow the release again,
   so this trade is left open.

   The later aim of 1.6 us at ss_cold is not reached. The output's own
   slew and settling take about 0.84 us after it leaves ground, so the bias
   part would have to be under 0.76 us. In screening copies of the ss_cold
   run, which also had the dummy change below, the switched pair gave
   1.75 us, a static second vbp leg 1.73 us and a boost leg without its
   diode 1.70 us. The last one moves vbp by 0.14 V until ready rises, and
   the static leg costs about 7 uA in operation.

   The two MP1/MP2 dummies have their gates on core_n and core_p, and
   Magic gives each of them the lumped junction of its net (as = 21 and
   11 um2). Tying the dummies to vdd would take about 0.04 us off the wake-up
   at ss_cold, but it needs two devices in the schematic.
