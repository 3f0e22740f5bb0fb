# islet

islet is a self-calibrating precision operational amplifier macro for the analog front end of a microcontroller, in IHP SG13G2. At power-up it nulls its own input offset by steering binary-weighted trim currents into taps of its input stage's rppd loads, found by a successive-approximation search of eight comparator decisions. It holds the code while it is powered down between conversions and wakes already nulled. A test pin runs the calibration and shifts the code out.

Every block is transistors. All six leaves are laid out in Magic, the input pair with its tapped loads (islet_pair) and the trim array (islet_trim) common-centroid, and every bench of the whole IP simulates the six extractions, with estimated routes between the leaves at the level above. The whole IP calibrates and meets every binding row of the specification at every corner and mismatch sample. A real-number SystemVerilog model of the whole IP (model/) takes its parameters from block simulations at each corner, and the calibration logic is tested in a self-checking testbench around it and taken through the stock OpenROAD flow.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst). It is written for you as a user of the IP and has the electrical table at each corner and the main curves.

```
            vref ──────────────┬──────────────────────────────┬─────────┐
                               │ cal, pre                     │ cal     │
  inp ──[sw]──┐        ┌───────┴────────┐    ┌────────────────┴──┐      │
  inn ──[sw]──┴──────► │ islet_pair     │ d  │ islet_stage2      │      │
                       │ cascoded NMOS  ├───►│ folded cascode    ├──────┼──► out
                       │ rppd loads     │    │ class-A output    │      │
                       │ taps at R/16   │ t  │ Cc, Rz, switches  │      │
                       └───────▲────────┘    └───────────────────┘   ┌──┴──────────┐
                               │ sink currents                       │ islet_comp  │
  ┌────────────────┐   ┌───────┴────────┐                            │ out vs vref │
  │ islet_bias     ├──►│ islet_trim     │◄── 9 × islet_ls            └──────┬──────┘
  │ constant gm    │   │ 7 unit sinks   │       ▲ sign, half, mag[6:0]     │ cmp
  │ start-up       │   │ + half sink    │       │                          ▼
  └───────┬────────┘   └────────────────┘  ┌────┴─────────────────────────────────┐
          │ bias_ok                        │ islet_ctrl (1.2 V logic)             │
          └───────────────────────────────►│ pd_n, cal, pre, strobe via 4 islet_ls│
                                           └──────────────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/islet.toml` as `make test` ran it on commit a76fcfb, the first run with all six leaves extracted from their layout and the routes between the leaves as estimates at the level above. It ended SIGNOFF FAIL, because the trim step rows were not measured at ss_cold (below); every other row was met, the three planted faults were caught, and the six leaf configurations ended SIGNOFF PASS. The trim step rows now stand in signoff/pending, so the same run ends SIGNOFF OPEN. Each offset includes three sigma of the decision noise, taken from .noise with the amplifier in the preset state at the same corner (41.5 uV at tt, 38.0 at ss_cold, 42.3 at ff_hot). The rows marked as the project's own are not in the specification. The datasheet has the same figures at each corner.

| row | limit | result | worst at | status |
|---|---|---|---|---|
| offset after calibration, tt, 4 mismatch samples (function_tt) | at most 150 uV | 54.9 to 83.4 uV | tt sample 2 | met |
| offset after calibration, nominal devices (function) | at most 150 uV | 45.2 to 71.8 uV | ff_hot | met |
| offset after calibration, 8 samples at each corner (offset) | at most 150 uV | 37.0 to 103.6 uV | ff_hot sample 6 | met |
| offset before trim, 8 samples at each corner | reported | 30 to 1707 uV | | |
| calibration time, enable to final code | at most 20 us | 17.36 to 17.39 us | tt | met |
| open-loop DC gain, extracted core in place | at least 70 dB | 120.0 to 134.5 dB | ff_hot | met |
| unity-gain frequency into 10 pF | at least 4 MHz | 5.51 to 7.62 MHz | ss_cold | met |
| phase margin into 10 pF | at least 55 deg | 63.3 to 72.5 deg | ff_hot | met |
| phase margin of the preset follower (own) | at least 55 deg | 64.2 to 74.0 deg | ff_hot | met |
| wake-up to 0.1 %, unity gain, 10 pF, worst of codes 0 and +-127 | at most 2 us | 0.79 to 1.76 us | ss_cold | met |
| supply current in normal operation, tt | at most 300 uA | 283.5 uA | tt | met |
| vdd current in power-down, 85 C | at most 100 nA | 5.8 to 10.5 nA | ff_hot | met |
| vdd_logic current in power-down, 85 C | reported | 2.6 to 172.5 nA | ff_hot | |
| bias start-up to 5 % | at most 1 us | 0.52 us | ss_cold | met |
| trim step error 15 to 16, 8 samples at each corner (own) | at most 35 uV | 1.5 to 19.1 uV in 18 of 24 runs | ss_cold, 6 runs stopped | not measured, pending |
| trim step error 31 to 32, 8 samples at each corner (own) | at most 35 uV | 2.0 to 27.7 uV in 18 of 24 runs | ss_cold, 6 runs stopped | not measured, pending |
| trim step error 63 to 64, 8 samples at each corner | reported | not measured | | |
| node excursion beyond the rails, power-up calibration (own) | at most 0.5 V | 0.23 to 0.30 V | ff_hot | met |
| largest voltage across a 3.3 V device (own) | at most 3.96 V | 3.23 to 3.92 V | ff_hot | met |
| largest voltage across a 1.2 V device (own) | at most 1.45 V | 1.12 to 1.33 V | ff_hot | met |
| offset drift, -40 to 85 C, 8 samples at tt (stretch) | at most 1 uV/C | 0.43 to 5.07 uV/C | tt sample 4 | missed |
| input noise density at 10 kHz (stretch) | at most 30 nV/rtHz | 25.0 to 29.1 nV/rtHz | ff_hot | met |
| test-mode shift-out, bits that differ from the trim code, 3 samples at tt (own) | 0 | 0 | | met |
| model against transistors, wake-up time (model_agreement) | at most 15 % | 0.4 to 14.5 % | ff_hot | met |
| wake-up of the model (own) | at most 2 us | 0.68 to 1.76 us | ss_cold | met |
| trim range of the model at tt (own) | at least 12 mV | 12.69 mV | tt | met |
| failed checks of the logic testbenches around the model and the controller (logic_bench) | 0 | 0 | | met |
| unknown logic outputs after reset (Icarus) | 0 | 0 | | met |
| routed logic, violations (flow_violations) | 0 | 0 | | met |
| routed logic, worst setup slack, slow and fast, 5 % derate (flow_setup) | at least 0 ns | 61.39 ns | | met |
| routed logic, worst hold slack, slow and fast, 5 % derate (flow_hold) | at least 0 ns | 0.13 ns | | met |

Against the run of commit a4cd9b5, with four leaves on their schematics, these figures moved by more than their margins allow:

- The trim step bench found no operating point in 6 of the 8 ss_cold samples, at one of its later codes. The cause is not found yet (doc/notes/trim_step_operating_point.rst). The rows stand in signoff/pending with the figures of the runs that completed.
- The model's agreement with the transistors' wake-up went from 2.5 % to 14.5 % at ff_hot, against 15 %. The drawn bias cell now boosts the vbp line until bias_ok rises, which the model's bias block does not describe, and the transistors' wake-up at ff_hot is 0.79 us.
- The largest voltage across a 3.3 V device rose from 3.88 to 3.92 V at ff_hot, against 3.96 V.
- The wake-up at ss_cold is 1.76 us. Drawing the bias cell first lengthened it from 1.78 to 1.96 us, through the wiring of the core nets, and the core nets were strapped over their own devices and the vbp line boosted until bias_ok rises (doc/notes/bias_wake_wiring.rst). The phase margin at ff_hot is 63.3 deg, against 64.0 with four leaves on their schematics, mostly from the drawn dl and dr in the second stage.
- A cal run at ff_hot stopped as the comparator's set-reset latch flipped, because an inner node of its PMOS stack floated during a decision. The stack's gates were exchanged (doc/notes/latch_stack_order.rst).
- The offset drift is 5.07 uV/C at tt sample 4. The samples are other draws again, because the extractions list the devices in another order.

Each leaf has a configuration of its own with one row of the project's own. All six ended SIGNOFF PASS with zero DRC errors and an LVS match in the same `make test` of commit a76fcfb. The leaves add up to 48 408 um2, or 52 994 um2 with the thirteen shifters that the macro holds.

| leaf | row | limit | result | area | wiring |
|---|---|---|---|---|---|
| islet_pair | stage-one pole at ff_hot | at least 32 MHz | 32.4 MHz | 10322 um2 | 618 fF |
| islet_trim | step error at the carries 15 to 16 and 31 to 32, 8 samples at each corner | at most 0.3 LSB | 0.03 to 0.22 LSB | 6380 um2 | 522 fF |
| islet_stage2 | phase of the stage-two gain at the loop's crossing, plus 180 deg, each corner | at least 77 deg | 79.0 deg at ff_hot | 14409 um2 | 991 fF |
| islet_comp | decision time from strobe to cmp at 5 mV, each corner | at most 20 ns | 8.4 ns | 1200 um2 | 93 fF |
| islet_bias | bias start-up to 5 % on the leaf alone, each corner | at most 1 us | 0.52 us at ss_cold | 15715 um2 | 1542 fF |
| islet_ls | slowest delay of either output, ss_cold, logic supply at 1.08 V | at most 6 ns | 4.52 ns | 382 um2 | 28 fF |

The bias cell and the second stage are far larger than the plan's estimates (2000 and 6000 um2), because their rppd resistors (6.3 mm of 0.5 um and 1 um strips in the bias cell, 2.5 mm of 1 um strips in the second stage) take most of their area.

`make cal` on commit fdcd6f9 printed an offset of +71.0 uV before calibration (raw bench, code zero, nominal devices) and -27.6 uV after, code +1, with 46.7 uV of decision noise, so an offset figure of 74.3 uV, and 17.12 us from enable to the final code. `make cal CORNER=ff_hot SAMPLE=2` on commit 6c79f2f printed +584.0 uV before and -14.3 uV after, code +5, with 46.7 uV of decision noise, and 17.11 us, in 2 min 55 s. Both runs predate the repairs and the drawn leaves.

The crossings of the specification's ranges were run outside CI with `make crossings` and, for the offset, the cal bench with another mismatch draw, on commits 9517459 and a4cd9b5 with two leaves drawn; every block worked there and the results are in doc/crossings.rst. They have not been run again with six extracted leaves. The pictures of the leaves are doc/islet_*.png, each with its layout guide doc/islet_*.rst.

## Running it

You need the tools below on the PATH and the IHP SG13G2 PDK under `$PDK_ROOT`.

| tool | used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim and ivlng | every analog bench, with the logic co-simulated in Icarus |
| xschem | netlisting the leaf schematics |
| Icarus Verilog 13 | the logic, its testbench and the co-simulation |
| tclsh 8.6 and make | the build and test scripts |
| Magic 8.3 | the layout of islet_pair and islet_trim, from the kit's device generators |
| Python 3 with the klayout module (`$PYTHON_EXE`) | EXTBlock over the rppd bodies, the project's own check of LU.b and the wide-metal spacings, the layout pictures |
| OpenROAD flow scripts under `$FLOW_HOME`, with openroad, Yosys (read_slang built in) and KLayout | the logic through placement and routing (`make flow`) |
| gnuplot (Debian's gnuplot-nox) | the datasheet's curves (`make datasheet` only) |

To calibrate the whole IP once and print the offset before and after, the code and the calibration time, at the typical corner with nominal devices, or at any corner and mismatch sample (1 to 8, the samples that sign-off draws):

    make cal
    make cal CORNER=ff_hot SAMPLE=3

To measure how far the nodes of the whole IP leave the rails, and the largest voltage across the terminals of each device, over a power-up calibration at one corner:

    signoff sim signoff/islet.toml stress --corner ff_hot

The bench saves every node, and its post step prints beyond_rails_v, hv_mos_v, lv_mos_v and a figure for each other kind of device, each followed by the worst nodes or devices with their terminals and times. It then deletes the waveform, which is about 100 MB. To scan a waveform of your own, written by ngspice's `write` with every node saved, together with the output of `listing e`:

    tclsh scripts/stress.tcl -scope xdut -list 40 run.raw run.lst

To compile the real-number model, to run its long records at every corner (every trim code, the residual across one LSB at ff_hot and a thousand calibrations, recorded in doc/records.rst), and to redraw the datasheet's curves:

    make model
    make records
    make datasheet

To take the logic through the stock OpenROAD flow and print its violations and worst slacks (doc/flow.rst):

    make flow

To build the six leaf layouts into build/layout, check LU.b and the wide-metal spacings on them, and redraw their pictures:

    make layout
    make rules
    make pictures

To run each block's shortest bench at the four crossings of the supply, temperature, process and passive corners (4 min 17 s on 8 cores on commit 9517459):

    make crossings

To break the amplifier's noise down by device group, at 10 kHz and over a calibration decision's window, at tt, ff_hot and the hot low-supply crossing with wcs passives, or at corners you name (doc/notes/input_noise_stretch.rst):

    make noise_parts
    make noise_parts NOISE_CORNERS=ss_cold_bcs,ff_low_hot_wcs

To run the project's own tests and then `signoff run` whole on every configuration in signoff/, as CI does:

    make test

`.ci/run` installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending`, the list of what is not met or not built yet.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vdd_logic | supply | 1.2 V | logic supply |
| inp, inn | in | mid-supply | amplifier inputs |
| out | out | vss to vdd | amplifier output, high impedance in power-down |
| vref | in | vdd/2 | mid-supply reference, from a 1 kΩ source |
| clk | in | 1.2 V | 4 MHz clock, may stop while en is low |
| rst_n | in | 1.2 V | asynchronous reset, clears the code |
| en | in | 1.2 V | 1 runs the amplifier, 0 powers it down and holds the code |
| test | in | 1.2 V | runs a calibration, then shifts the code out |
| sdo | out | 1.2 V | code in test mode, sign first, then magnitude from its MSB |
| ready | out | 1.2 V | nulled and awake, 8 clock cycles after en with a valid code |
| sat | out | 1.2 V | the last calibration ended at full scale |

Bring vdd and vdd_logic up in either order. Without vdd_logic every level shifter rests at its low output, so the amplifier stays powered down, and the logic does not calibrate until bias_ok reports the bias current within 5 % of its final value.

## Calibration

The first en after rst_n starts the calibration once bias_ok is high. cal opens the series input switches and ties both gates to vref, and the Miller capacitor's output plate is switched from out to vref. For eight cycles the amplifier settles as a follower (pre is high), and the logic then makes eight decisions of seven cycles each. In the first cycle of a decision the code is applied and pre closes the follower (out to the inverting gate, Cc back in), which brings the output stage to its balanced point with out near vref. The loop is then opened for five cycles, and the amplifier integrates its residual offset open loop. The comparator is strobed in the seventh cycle. The sign is decided at code zero. Each magnitude bit from the MSB is then tried with the half-LSB sink on, opposite the trim, and kept while the output still moves the way the sign decision saw, so the search rounds to the nearest code.

| trim | weight |
|---|---|
| mag[3:0], sinks of 1, 2, 4 and 8 units into the taps at R/16 | 1, 2, 4, 8 LSB |
| mag[6:4], sinks of 1, 2 and 4 units into the drain nodes | 16, 32, 64 LSB |
| half, half a unit into the tap of the other side, during the search | 0.5 LSB |

The unit sink is about 1/50 of the pair's tail (0.43 µA against 21.6 µA in the model bench's block runs at tt), so the LSB is (Iu/Itail)·n·UT/8, about 99 µV at 27 °C, proportional to absolute temperature as the load-mismatch offset is.

A few changes from the block plan are worth knowing. The preset runs the amplifier as a follower for one cycle instead of forcing out and the output stage's gate, and the Miller switch sits on the output side of Cc. Rz is 2.1 kΩ, which puts a left-half-plane zero near 30 MHz for phase margin at ff_hot. The comparator's latch has no tail switch: its input devices sit on vss and conduct through the cross-coupled NMOS while strobe is low, so none of its nodes floats. In its set-reset latch the PMOS stack that sets q takes qb on the device at the output, so that no inner node of the stack floats during a decision. The bias cell boosts the vbp line with a second leg until bias_ok rises, which shortens the wake-up. The second stage's NMOS mirror is degenerated by rppd resistors, against its flicker noise. The analog level brings out fb, the feedback input of the preset follower, which the top level ties to out and a bench can break. doc/notes has the reason for each. There are thirteen level shifters, because half has one of its own, and the logic reports saturation on the sat port.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | the six leaf schematics, drawn in xschem |
| layout/ | the Magic Tcl scripts of the six leaves |
| spice/ | the hand-written levels above the leaves: islet_analog.spice (leaves, shifters and the estimated routes between the leaves), islet_logic.spice (d_cosim wrapper), islet.spice (the IP) |
| rtl/ | the calibration logic, islet_ctrl |
| model/ | the real-number model of the whole IP, one block a file, and model/records/ for its long records |
| flow/ | the OpenROAD flow's configuration and constraints for islet_ctrl, and its measuring session |
| benches/ | the sign-off benches, one ngspice deck each, benches/block/ for the shifter, comparator, pair and second stage, benches/model/ for the model bench's block decks, and benches/crossings/ for the crossing runs |
| scripts/ | the build scripts: netlisting, logic, model, layout with EXTBlock, the own rule check, pictures, the model bench, the flow, `make cal`, `make crossings`, `make records` and `make datasheet` with its gnuplot script |
| tests/ | the logic testbenches, the tests of every measurement the project writes (benches, model, records, flow) and of the rule check, their cases, the project's test runner and the planted faults |
| signoff/ | the sign-off configurations (the whole IP and each of the six leaves), the locked limits and the pending list |
| doc/ | the datasheet and its curves, the model, the records, the flow, the design review, the crossing runs, the layout guide and picture of each leaf and the notes on design failures |

## Run times

A cal run at tt with nominal devices and six extracted leaves took 87 s on one ngspice thread, its .noise step included, and a test_mode run 132 s (`signoff sim signoff/islet.toml cal --corner tt --samples 0` and the same for test_mode, commit e02e58f), against 64 s and 93 s with two leaves extracted. A run stays under the 3 minutes allowed because the clock is a smooth source that sets no breakpoints and the time step is bounded at 50 ns.

`signoff run signoff/islet.toml`, as `make test` ran it on commit a76fcfb, made 113 simulation runs for the specification's rows and the project's own (27 cal, 24 raw, 24 trim_step, 8 drift, 4 current, 3 each of bias, loop, preset_loop, noise, wake, test_mode and stress), 3 runs of the model bench, one of the logic bench and one of the flow, in 21.7 min on 8 cores, and then the three planted faults in 4.6 min. The whole `make test`, with the own tests and the six leaf configurations, took 30 min 42 s while another bench ran on the same machine for its last minutes. `.ci/run` on a clean clone of commit e15cde2, with an empty HOME and nothing else running, ended SIGNOFF OPEN (the trim step rows pending) in 28 min 27 s with the same figures as that run, against the 30 minutes allowed, so the budget holds with little margin. From the times at which each run's files were written, the longest trim_step run took 219 s (ss_cold sample 2), the longest current run 222 s (tt), the longest bias run 170 s (ss_cold), the longest test_mode run 146 s, the longest stress run 119 s with its scan of every node, and the longest cal run 103 s (ss_cold sample 4). The runs shared the 8 cores, so a single run on an idle machine is shorter.
