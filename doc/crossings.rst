Crossing runs
=============

Before the corners count as closed, each block's shortest bench was run
once at the crossings that the specification's ranges allow, outside CI.
``make crossings`` runs them with ``signoff sim`` on
``benches/crossings/crossings.toml``, which adds the four crossings to the
configuration of the whole IP and the block benches of the leaves. Every run
is at nominal devices, with the drawn islet_pair and islet_trim extracted.
The figures below are from ``make crossings`` on commit 611236d.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - figure
     - ss, 3.0 V, -40 C, bcs
     - ff, 3.0 V, 85 C, bcs
     - ff, 3.0 V, 85 C, wcs
     - ss, 3.0 V, 85 C, wcs
   * - loop, phase margin, deg
     - 64.9
     - 66.9
     - 74.0
     - 75.1
   * - loop, unity-gain frequency, MHz
     - 8.40
     - 7.58
     - 4.81
     - 4.78
   * - loop, DC gain, dB
     - 130.5
     - 115.7
     - 119.3
     - 124.7
   * - preset loop, phase margin, deg
     - 66.0
     - 68.1
     - 75.4
     - 77.2
   * - wake, worst of three codes, us
     - 1.22
     - 0.69
     - 0.86
     - 0.87
   * - bias start-up, worst of five cases, us
     - 0.44
     - 0.62
     - 0.66
     - 0.72
   * - comparator decision at 5 mV, ns
     - 7.69
     - 8.37
     - 8.37
     - 8.24
   * - comparator offset, mV
     - 0.261
     - 0.262
     - 0.262
     - 0.262
   * - level shifter, slower edge, ns
     - 3.47
     - 2.79
     - 3.06
     - 4.11
   * - pair, stage-one gain, dB
     - 23.8
     - 21.3
     - 23.0
     - 22.7
   * - pair, stage-one pole, MHz
     - 32.8
     - 32.1
     - 26.3
     - 26.3
   * - trim, carry step error, LSB
     - 0.0024
     - 0.0009
     - 0.0009
     - 0.0013

Every block works at every crossing, and every row of the specification
that these benches carry is met there. The phase margin is at least
64.9 deg and the unity-gain frequency at least 4.78 MHz, above the 60 deg
and 4.5 MHz aimed at on the way to layout. Before Rz was raised the margin
was 55.4 deg at ss, 3.0 V, -40 C with bcs passives (see the note on the
Miller zero). The stage-one pole of the pair falls to 26.3 MHz with wcs
passives, below the 32 MHz of the pair's own row at ff_hot, but the loop's
unity-gain frequency falls with it and the margin there is the highest.

The bias bench also prints whether bias_ok rose before the tail current
was within 5 % (ok_early_v), which no row judges. With bcs passives (the
two crossings of the first two columns) it rose up to 1.08 V early in some
of the five cases, and so it does at ss_cold in CI's corners (cases of a
1 us supply ramp, of vdd_logic arriving late and of a power-down release),
by less than the start-up time. With wcs passives it stayed low. The
calibration still waits eight cycles (2 us) after bias_ok before its first
decision, so no decision is made on a bias line that is still settling.
