Crossing runs
=============

Before the corners count as closed, each block's shortest bench was run
once at the crossings that the specification's ranges allow, outside CI.
``make crossings`` runs them with ``signoff sim`` on
``benches/crossings/crossings.toml``, which adds the four crossings to the
configuration of the whole IP and the block benches of the leaves. Every run
is at nominal devices, with the drawn islet_pair and islet_trim extracted.
The figures below are from ``make crossings`` on commit 9517459.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - figure
     - ss, 3.0 V, -40 C, bcs
     - ff, 3.0 V, 85 C, bcs
     - ff, 3.0 V, 85 C, wcs
     - ss, 3.0 V, 85 C, wcs
   * - loop, phase margin, deg
     - 65.4
     - 65.7
     - 72.3
     - 74.7
   * - loop, unity-gain frequency, MHz
     - 8.34
     - 7.39
     - 4.70
     - 4.74
   * - loop, DC gain, dB
     - 137.3
     - 119.2
     - 124.5
     - 130.1
   * - preset loop, phase margin, deg
     - 66.5
     - 66.9
     - 73.7
     - 76.7
   * - wake, worst of three codes, us
     - 1.23
     - 0.65
     - 0.87
     - 0.81
   * - bias start-up, worst of five cases, us
     - 0.35
     - 0.43
     - 0.46
     - 0.49
   * - comparator decision at 5 mV, ns
     - 4.90
     - 5.26
     - 5.22
     - 5.20
   * - comparator offset, mV
     - 0.258
     - 0.258
     - 0.258
     - 0.258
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
65.4 deg and the unity-gain frequency at least 4.70 MHz, above the 60 deg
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

Offset at the crossings
-----------------------

The cal bench was run at the four crossings with the mismatch draw of
seed 11 (``signoff sim benches/crossings/crossings.toml cal --corner
ss_cold_bcs,ff_low_hot_bcs,ff_low_hot_wcs,ss_low_hot_wcs --samples 8
--seed 11``, commit 60782b9), nominal devices and eight samples at each.
Every run completed and met the specification's 150 uV. Each offset is the
transient offset plus three sigma of the decision noise at the same
crossing and sample.

.. list-table::
   :header-rows: 1
   :widths: 30 16 18 18 18

   * - figure
     - ss, 3.0 V, -40 C, bcs
     - ff, 3.0 V, 85 C, bcs
     - ff, 3.0 V, 85 C, wcs
     - ss, 3.0 V, 85 C, wcs
   * - offset, worst of nine runs, uV
     - 77.5
     - 115.9
     - 115.8
     - 127.4
   * - margin to 150 uV, uV
     - 72.5
     - 34.1
     - 34.2
     - 22.6
   * - decision noise, 3 sigma, uV
     - 33.8 to 35.5
     - 43.9 to 46.0
     - 50.7 to 54.1
     - 53.2 to 56.5

Before the second stage's mirror was degenerated, the same draw reached
134.5 uV at ss, 3.0 V, 85 C, wcs and 127.3 uV at ff, 3.0 V, 85 C, wcs,
with 57 to 63 uV of decision noise. The margin of 30 uV aimed at is reached
at three crossings. At ss, 3.0 V, 85 C with wcs passives it is 22.6 uV,
in sample 110006, whose transient residual is 73.5 uV (code -11) and its
decision noise 53.9 uV. The input pair and its switches now carry the
largest share of the decision noise there (doc/notes/input_noise_stretch.rst).

