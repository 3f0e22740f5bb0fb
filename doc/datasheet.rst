islet datasheet
===============

islet is a precision operational amplifier macro for the analog front end of a
microcontroller in IHP SG13G2. It nulls its own input offset at power-up, keeps
the trim code while you power it down between conversions, and wakes already
nulled. A test pin lets a production tester run the calibration and read the
code back.

Design
------

The amplifier has two stages. The input stage is an sg13_hv NMOS pair in weak
inversion with cascodes and rppd loads. Each load is tapped at one sixteenth of
its resistance from the supply. The second stage is a degenerated folded
cascode into a class-A PMOS output with Miller compensation (3.2 pF with a
2.1 kohm nulling resistor). A constant-gm bias cell with a start-up circuit feeds
both stages, and a latched comparator and the calibration logic are active
during calibration only.

The offset is nulled by current. Seven unit-array sinks, mirrored from the
pair's tail, are steered to one side of the pair. Four of them (1, 2, 4 and 8
units) draw from the tap, where a unit moves the output by one sixteenth of what
it would at the drain, and three (1, 2 and 4 units) draw from the drain node.
This gives binary weights of 1 to 64 LSB and an 8-bit sign-magnitude code. The
unit is about 1/50 of the tail, so the LSB at the input is (Iu/Itail)·n·UT/8,
about 99 uV at 27 C. It is proportional to absolute temperature, as the load-mismatch
offset of the pair is, so the null holds its size over temperature.

.. image:: islet_pair.png

.. image:: islet_trim.png

The input pair with its tapped loads and the trim array are drawn
common-centroid in Magic (above, the pair and then the trim array). The
second stage, the comparator, the bias cell and the level shifter are drawn
as well, and each has its picture and layout guide in doc/.

Ports
-----

=========== ========= ============== ===============================================================
port        direction level          function
=========== ========= ============== ===============================================================
vdd, vss    supply    3.0 to 3.6 V   analog supply and ground
vdd_logic   supply    1.08 to 1.32 V logic supply
inp, inn    in        mid-supply     amplifier inputs
out         out       vss to vdd     amplifier output, high impedance in power-down
vref        in        vdd/2          mid-supply reference, from a source of 1 kohm or less
clk         in        1.2 V          4 MHz clock, may stop while en is low
rst_n       in        1.2 V          asynchronous reset, clears the code
en          in        1.2 V          1 runs the amplifier, 0 powers it down and holds the code
test        in        1.2 V          runs a calibration, then shifts the code out on sdo
sdo         out       1.2 V          code in test mode, sign first, then magnitude from its MSB
ready       out       1.2 V          nulled and awake, 8 clock cycles after en with a valid code
sat         out       1.2 V          the last calibration ended at full scale (code +127 or -127)
=========== ========= ============== ===============================================================

Operation
---------

You can bring vdd and vdd_logic up in either order. While vdd_logic is absent
every level shifter rests at its low output, so the amplifier stays powered
down and draws its power-down current. Hold rst_n low until both supplies are
up, then release it. The code is cleared and no calibration runs until en rises.

With en high and a valid code, islet is an ordinary operational amplifier.
Close the loop around it as your front end needs. The figures of this
datasheet are taken as a unity-gain follower at mid-supply into 10 pF, with
the input and vref driven through 1 kohm.

Calibration
-----------

The first rising edge of en after rst_n starts a calibration once the bias
cell reports its current within 5 % of the final value. You don't need to
drive the inputs to a particular level. The series input switches open, both
gates of the pair are tied to vref, and the Miller capacitor is switched from
out to vref. The logic then runs the following sequence on the 4 MHz clock.

=========================================== ================= =========
phase                                       cycles at 4 MHz   time
=========================================== ================= =========
bias start-up and synchronising bias_ok     about 4           1.1 us
settling as a follower                      8                 2 us
sign and seven magnitude decisions          56                14 us
total, en to the final code                                   17.1 us
=========================================== ================= =========

Each decision applies the code under trial, closes the follower for one cycle
to bring the output to its balanced point, and opens the loop for five cycles
while the amplifier integrates the residual offset. The comparator judges out
against vref in the seventh cycle. The sign is decided first at code zero.
Each magnitude bit from the MSB is then tried with a half-LSB sink on, opposite
the trim, and kept while the output still moves the way the sign decision saw.
The search therefore rounds to the nearest code, and the residual offset lies
within half an LSB plus the decision noise.

======================================================== ================
trim                                                     weight
======================================================== ================
mag[3:0], sinks of 1, 2, 4 and 8 units into the taps     1, 2, 4, 8 LSB
mag[6:4], sinks of 1, 2 and 4 units into the drain nodes 16, 32, 64 LSB
half sink, half a unit opposite the trim, search only    0.5 LSB
sign                                                     1 when the untrimmed offset (out minus input) is positive
======================================================== ================

ready rises at the end of the calibration. An offset beyond the range ends at
full scale with sat high. The range is about ±12.3 mV at 27 C and follows
absolute temperature, so it is smallest at -40 C.

Power-down and wake
-------------------

Pull en low to power the amplifier down. pd_n inside the IP follows en with no
clock edge in its path, out goes to high impedance, ready falls at once, and
the code stays in the logic. You may stop the clock while en is low.

When en rises again with a valid code, the amplifier wakes without a
calibration. out is within 0.1 % of its final value within 2 us of en, and
ready rises on the eighth clock edge after en.

A power-down that interrupts a calibration, however short the en pulse and
whether or not the clock runs, leaves no valid code. The next rising edge of en
then calibrates again. rst_n also clears the code.

Test mode
---------

Raise test while islet is enabled. On the next clock edge the logic starts a
calibration, whether or not the code is valid. On the edge that ends the
calibration, sdo presents the sign, and each of the next seven edges shifts
out one magnitude bit from the MSB (mag[6] first). Sample sdo on the falling
clock edges. sdo is low again after the eighth bit. Holding test high runs one
calibration only. Drop test and raise it again to run another.

=========== ================================== =========================
edge        after the edge that ends cal       sdo
=========== ================================== =========================
0           cal falls                          sign
1 to 7      one each                           mag[6] down to mag[0]
8           shift register empty               0
=========== ================================== =========================

Electrical characteristics
--------------------------

The table below holds every row of the specification and the project's own
rows at each corner. Unless it says otherwise, a figure is from transistors
with all six leaves extracted from their layout and estimated routes between
them. The trim step rows were not measured at ss_cold, where the operating
point of 6 of the 8 samples failed, and stand open. The offset after
calibration includes three sigma of the decision noise, an estimate from
.noise in the preset state, because a transient carries no device noise.

.. include:: datasheet_table.rst

Further figures, each from the run named beside it:

================================= ============ ============ ============ =======================================
figure                            tt           ss_cold      ff_hot       source and run
================================= ============ ============ ============ =======================================
LSB at the input                  99.9 uV      79.3 uV      120.1 uV     model, ``make records`` on e649b8a
trim range at the input           ±12.7 mV     ±10.1 mV     ±15.3 mV     model, ``make records`` on e649b8a
trim INL, end-point line          ±0.42 LSB    ±0.40 LSB    ±0.42 LSB    model, ``make records`` on e649b8a
decision noise, three sigma       41.4 uV      38.1 uV      42.3 uV      .noise, ``make records`` on e649b8a
calibrations within 150 uV        1000 of 1000 1000 of 1000 1000 of 1000 model, ``make records`` on e649b8a
unity-gain frequency of the model 6.70 MHz     5.72 MHz     8.43 MHz     model, ``make records`` on e649b8a
================================= ============ ============ ============ =======================================

The logic, routed by the stock OpenROAD flow at a 4 MHz clock with a 5 %
derate, has 0 violations, 61.4 ns of setup slack and 0.13 ns of hold slack
(doc/flow.rst).

Curves
------

The curves are drawn by ``make datasheet``, which runs the loop, wake, noise,
raw and cal benches at every corner (the offsets over the eight mismatch
samples of the offset rows), takes the trim transfer from ``make records``,
and plots them with scripts/plots.gp. Those shown were drawn on commit e649b8a,
whose circuits are those of a76fcfb (after 13 min 5 s of runs on 8 cores),
with all six leaves extracted.

The loop gain of the follower into 10 pF at each corner. The phase is that of
the loop gain, so the phase margin is 180 degrees plus the phase at the unity
crossing.

.. image:: loop_gain.png

The wake-up from a long power-down at codes 0, +127 and -127, at tt and at
ss_cold, the slowest corner. In power-down out is high impedance and rests
where the leakage of the output devices leaves it (0.95 V at tt and near 0 V
at ss_cold in these runs). At tt it dips while the bias lines come up, and
then slews to the input.

.. image:: wake.png

A power-up calibration at tt with nominal devices: out and the trim code. The
follower settles for eight cycles, then each decision presets out to vref and
lets it integrate the residual for five cycles.

.. image:: calibration.png

The offset before calibration (the follower at code zero) and after it, for
the eight mismatch samples at each corner. The offset after calibration here
is the transient's and leaves out the decision noise.

.. image:: offsets.png

The trim at the input for every code at each corner, from the model with the
weights of the trim block run. It follows absolute temperature.

.. image:: trim_transfer.png

The input-referred noise density of the follower. The stretch limit of
30 nV/rtHz at 10 kHz is met at every corner (doc/notes/input_noise_stretch.rst).

.. image:: input_noise.png

Model
-----

model/ holds a real-number SystemVerilog model of the whole IP with the
calibration logic inside, for your system simulation. doc/model.rst gives its
equations, its ports and how to take its parameters at a corner.
