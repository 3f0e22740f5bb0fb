islet real-number model
=======================

The model is a SystemVerilog description of the whole IP in real numbers,
for records too long for the transistors (full trim linearity, offset sweeps,
many calibrations) and for the logic testbench. It contains the calibration
logic ``rtl/islet_ctrl.sv`` unchanged, and one module for each analog block:

=========================== ===================================================
file                        block
=========================== ===================================================
model/islet_bias_model.sv   bias cell: tail current, vbp line and bias_ok after
                            power-down release
model/islet_pair_model.sv   input pair, tapped loads, input and preset switches
model/islet_trim_model.sv   trim array with the half sink and sign steering
model/islet_stage2_model.sv second stage and output, Cc switched in or out
model/islet_comp_model.sv   comparator with offset and decision noise
model/islet_model.sv        top level, parameters and the logic
=========================== ===================================================

It runs in Icarus Verilog (``iverilog -g2012``) with a fixed step of 1 ns.

Equations
---------

After pd_n rises, the tail current follows a delayed first-order rise, and
the vbp line switches the second stage on at the line delay. bias_ok rises
at its own delay. In power-down every current is zero and out is not driven,
so it keeps the level it had.

The pair is in weak inversion, with gm1 = Itail/(2·n·UT). Its output
difference is::

    vd = R · (Itail · tanh(e / (2·n·UT)) − Itrim)

where e is the gate difference plus vos_uv, and in calibration also the
decision noise. In calibration both gates are at vref, and the preset puts
out on the inverting gate. The trim is a current into the drain node, each tap
unit weighing the tap ratio (1/16) of a drain unit, so the LSB at the input
is::

    LSB = (Iu/Itail) · 2·n·UT · tap ratio

which is proportional to absolute temperature. Because the pair's current
follows tanh, a trim of k LSB nulls an input of
2·n·UT · atanh(k · LSB / (2·n·UT)), about 1 LSB above the straight line at full
code. Each bit has its own weight in LSB from the trim deck. The sign bit set steers the trim so that out moves
down, and the half sink is subtracted from the magnitude, as the logic uses
it.

The second stage integrates vd on Cc at the rate 2π·fm (fm, the Miller
frequency, is gm2/(2π·Cc)), limited to the rising and falling slew rates, with
the DC gain A2 as a leak. out follows this Miller output through one
effective second pole, and falls no faster than the output sink allows. The
unity-gain frequency of the follower is A1·fm. A wake starts with the Miller
output below out by a headroom, the swing that the Miller node needs from its
power-down clamp to the output device's turn-on, taken for the rising or the
falling case from the first sign of vd. With Cc switched out in calibration,
out integrates vd at the rate 2π·fcal on its own load, and the Miller node
keeps its balanced level for the next preset.

The comparator decides out − vref + offset on the strobe's rising edge and
reads 0 outside calibration. One noise sample of rms noise_uv (input-referred)
is drawn for each decision from the seeded generator and held at the pair's
input, because the transient carries no device noise.

Parameters
----------

The model reads ``+params=FILE``, lines of a name and a value, with ``#``
for comments. An unknown name or an unparsed line stops the simulation.
Without a file the model uses the typical values below, which the model bench
extracted at tt. Each parameter comes from a small ngspice deck in
``benches/model/`` on the block named, with the bias cell running beside
the pair, trim, second stage and comparator.

================== ========== ===================================================== ============
name               typical    meaning                                               deck
================== ========== ===================================================== ============
temp_c             27         temperature, °C                                       corner
ok_us              0.431      bias_ok after the release                             bias.sp
tail_delay_us      0.132      delay of the tail current's rise                      bias.sp
tail_tau_us        0.103      time constant of the tail current's rise              bias.sp
line_delay_us      0.348      vbp line at 90 % of its drop, second stage on         bias.sp
line_tau_us        0          rise of the line after its delay                      bias.sp
tail_ua            21.56      tail current Itail, µA                                pair.sp
slope_n            1.533      slope factor n, from gm1 = A1/R                       pair.sp
load_kohm          54.15      load resistance R, kΩ                                 pair.sp
tap_ratio          0.0625     tap ratio of the loads                                pair.sp
unit_ua            0.4312     unit sink Iu, µA                                      trim.sp
weight0 to weight6 1 to 64    weight of each bit, LSB                               trim.sp
half_weight        0.464      weight of the half sink, LSB                          trim.sp
miller_mhz         0.451      Miller frequency fm, MHz                              stage2.sp
cal_mhz            21.79      integration rate fcal with Cc out, MHz                stage2.sp
a2_db              92.3       DC gain A2 of the second stage, dB                    stage2.sp
p2_mhz             22.0       effective second pole, both stages' excess phase      stage2.sp, pair.sp
slew_v_per_us      2.85       rising slew rate, V/µs                                stage2.sp
slew_fall_v_per_us 2.88       falling slew rate, V/µs                               stage2.sp
headroom_v         1.044      Miller headroom at a rising wake, V                   stage2.sp
headroom_fall_v    0.497      Miller headroom at a falling wake, V                  stage2.sp
out_high_v         3.295      highest out, V                                        stage2.sp
out_low_v          0.05       lowest out, V                                         not extracted
sink_v_per_us      15         fall rate on the output sink into 10 pF, V/µs         not extracted
comp_offset_mv     −0.259     comparator offset, mV, the trip point negated           comp.sp
================== ========== ===================================================== ============

out_low_v and sink_v_per_us are fixed,
because no wake or calibration of the model reaches the low rail, and the
sink only sets how fast out falls to meet the Miller output.

Interface
---------

Module ``islet_model`` has the ports of the IP without the supplies. The
analog ports are ``real`` in volts.

=========== ========== ============================================
port        direction  function
=========== ========== ============================================
inp, inn    in, real   amplifier inputs
vref        in, real   mid-supply reference
out         out, real  amplifier output
clk, rst_n  in         clock and reset of islet_ctrl
en, test    in         enable and production test
sdo, ready  out        code in test mode, nulled and awake
sat         out        last calibration ended at full scale
=========== ========== ============================================

A follower is made by the testbench with inn following out. A testbench may
write these variables between calibrations, and read the code and the
offset after trim:

============================ =====================================================
name                        meaning
============================ =====================================================
islet_model.vos_uv          untrimmed input offset, µV, sign as seen at out
islet_model.noise_uv        rms decision noise, input-referred, µV (default 10)
islet_model.seed            seed of the decision noise (default 1)
islet_model.sign, .mag      trim code that islet_ctrl drives
islet_model.residual_uv     input offset after trim, µV (vos_uv less the null of the code)
islet_model.null_uv(k)      input that a trim of k LSB nulls, µV
islet_model.lsb_uv          LSB at the input, µV
============================ =====================================================

Running it
----------

You compile the model with ``make model`` (part of ``make all``), which writes
``build/model/islet_model.vvp``. The model bench compiles its own image with
the wake testbench in its run folder, and runs at one corner with::

    signoff sim signoff/islet.toml model --corner tt

``scripts/model.tcl`` writes each deck of ``benches/model/`` into the run
folder behind the corner's header and the bench's netlist (islet_pair and
islet_trim extracted from their layout), runs them with ngspice on one thread,
and writes the parameter file ``model.params`` there. It then runs the
transistors' wake (``benches/model/wake.sp``, the follower of the wake bench
into 10 pF at codes 0, +127 and −127), and the model on the same stimulus
(``benches/model/tb_wake.sv``). Because out floats in power-down, the model
starts out where the transistors' operating point leaves it. Both wake times
are measured the same way, from pd_n at half swing to the last entry into
0.1 % of the average of the last 0.5 µs. The bench prints:

=================== =========================================================
figure              meaning
=================== =========================================================
wake_err_pct        largest |model − transistors| / transistors of the codes, %
worst_code          code of that error
wake_us             model's slowest wake, µs
transistor_wake_us  transistors' slowest wake, µs
range_mv            trim range at the input at full code, the smaller side, mV
lsb_uv              mean LSB at the input, µV
ugb_mhz             unity-gain frequency A1·fm, MHz
slew_v_per_us       rising slew rate, V/µs
gm1_us              gm1 of the pair, µS
slope_n             slope factor of the pair
comp_offset_mv      comparator offset, mV
=================== =========================================================

The rows on these figures are model_agreement (wake_err_pct at most 15 % at
every corner), model_wake (wake_us at most 2 µs at every corner) and
model_trim_range (range_mv at least 12 mV at tt, because the range is PTAT).
The planted fault ``tests/faults/miller_cap_transposed.patch`` draws Cc
64 µm square instead of 46 µm and must fail model_wake.

``tclsh tests/model/run.tcl`` tests the bench's measurements and the model
(parameter files, wake times, LSB and range, calibration with the real logic).

Results
-------

The figures below were printed by the model bench in the runs that
``make records`` made on commit b567b8e (``signoff sim signoff/islet.toml model
--corner CORNER``), with islet_pair and islet_trim extracted and the other
leaves on the schematic, nominal devices. A corner's run took 66 to 76 s on one thread, most
of it the transistors' wake.

============================== ====== ======= ======
figure                         tt     ss_cold ff_hot
============================== ====== ======= ======
wake_err_pct (limit 15 %)      2.49   1.80    1.69
worst code                     −127   +127    −127
model wake, slowest, µs        0.979  1.758   0.673
transistors' wake, slowest, µs 1.004  1.789   0.673
range_mv                       12.69  10.07   15.25
lsb_uv                         99.91  79.26   120.07
ugb_mhz                        6.64   5.66    8.37
slew_v_per_us (rising)         2.74   1.88    4.13
gm1_us                         272.0  256.5   306.5
slope_n                        1.533  1.592   1.529
comp_offset_mv                 −0.234 −0.255  −0.236
============================== ====== ======= ======

The wake of each code, model against transistors, in µs:

====== =========== =========== ===========
code   tt          ss_cold     ff_hot
====== =========== =========== ===========
0      0.969/0.989 1.752/1.780 0.668/0.659
+127   0.970/0.995 1.754/1.787 0.665/0.673
−127   0.979/1.004 1.758/1.789 0.673/0.662
====== =========== =========== ===========

The worst code is the one with the largest error. The model wakes within 0.03 us of the transistors at every corner and code, a little earlier at tt and ss_cold. At tt
and ss_cold out starts low in power-down and rises, and at ff_hot it starts
at the supply and falls. The range is PTAT, so it is 10.07 mV at ss_cold
(−40 °C), below the specification's 12 mV that holds at 27 °C. The comparator
offsets are those of nominal devices and carry no mismatch.

With the planted fault applied to a copy (``make netlist`` after the patch),
the same command at ss_cold on commit 19372fd printed wake_us = 2.936 µs against 2.985 µs on the
transistors (wake_err_pct 1.66), so model_wake fails, as the fault entry
expects, while the model still agrees with the faulted transistors.
