# islet

islet is a self-calibrating precision operational amplifier macro for the analog front end of a microcontroller, in IHP SG13G2. At power-up it nulls its own input offset by steering binary-weighted trim currents into taps of its input stage's rppd loads, found by a successive-approximation search of eight comparator decisions. It holds the code while it is powered down between conversions and wakes already nulled. A test pin runs the calibration and shifts the code out.

Every block is transistors. The input pair with its tapped loads (islet_pair) and the trim array (islet_trim) are laid out common-centroid in Magic, and every bench of the whole IP simulates their extraction. The other four leaves are schematics with estimated wire loads, and the whole IP calibrates and meets every binding row of the specification at every corner and mismatch sample. A real-number SystemVerilog model of the whole IP (model/) takes its parameters from block simulations at each corner, and the calibration logic is tested in a self-checking testbench around it and taken through the stock OpenROAD flow.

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

The figures below come from `signoff run signoff/islet.toml` as `make test` ran it on commit a4cd9b5, with islet_pair and islet_trim extracted from their layout and the other leaves on the schematic with estimated wire loads. It ended SIGNOFF PASS, the three planted faults caught, as did the configurations of the two drawn leaves. `.ci/run` on a clean clone of commit 759874a, with an empty HOME, then ended SIGNOFF PASS on all three configurations with the same figures, in 13 min 22 s. That commit carries the repairs of the review of commit 37f2e6b: a latch whose nodes never float, a bias start-up and trim cascodes that stay within the supplies, and a second stage with less noise (doc/design_review.rst, F1 to F3). Each offset includes three sigma of the decision noise, taken from .noise with the amplifier in the preset state at the same corner (42.1 uV at tt, 38.9 at ss_cold, 42.7 at ff_hot). The rows marked as the project's own are not in the specification. The datasheet has the same figures at each corner.

| row | limit | result | worst at | status |
|---|---|---|---|---|
| offset after calibration, tt, 4 mismatch samples (function_tt) | at most 150 uV | 44.6 to 61.6 uV | tt sample 2 | met |
| offset after calibration, nominal devices (function) | at most 150 uV | 45.2 to 86.6 uV | ff_hot | met |
| offset after calibration, 8 samples at each corner (offset) | at most 150 uV | 38.9 to 112.5 uV | ff_hot sample 3 | met |
| offset before trim, 8 samples at each corner | reported | 271 to 1589 uV | | |
| calibration time, enable to final code | at most 20 us | 17.11 to 17.14 us | ss_cold | met |
| open-loop DC gain, extracted core in place | at least 70 dB | 119.8 to 134.4 dB | ff_hot | met |
| unity-gain frequency into 10 pF | at least 4 MHz | 5.48 to 7.66 MHz | ss_cold | met |
| phase margin into 10 pF | at least 55 deg | 64.0 to 72.7 deg | ff_hot | met |
| phase margin of the preset follower (own) | at least 55 deg | 65.0 to 74.0 deg | ff_hot | met |
| wake-up to 0.1 %, unity gain, 10 pF, worst of codes 0 and +-127 | at most 2 us | 0.67 to 1.79 us | ss_cold | met |
| supply current in normal operation, tt | at most 300 uA | 281.6 uA | tt | met |
| vdd current in power-down, 85 C | at most 100 nA | 4.8 to 9.7 nA | ff_hot | met |
| vdd_logic current in power-down, 85 C | reported | 2.6 to 172.5 nA | ff_hot | |
| bias start-up to 5 % | at most 1 us | 0.37 us | ff_hot | met |
| trim step error 15 to 16, 8 samples at each corner (own) | at most 35 uV | 1.3 to 22.0 uV | ff_hot sample 5 | met |
| trim step error 31 to 32, 8 samples at each corner (own) | at most 35 uV | 1.6 to 28.3 uV | ff_hot sample 4 | met |
| trim step error 63 to 64, 8 samples at each corner | reported | 1.5 to 39.5 uV | | |
| node excursion beyond the rails, power-up calibration (own) | at most 0.5 V | 0.30 to 0.39 V | ss_cold | met |
| largest voltage across a 3.3 V device (own) | at most 3.96 V | 3.39 to 3.88 V | ff_hot | met |
| largest voltage across a 1.2 V device (own) | at most 1.45 V | 1.13 to 1.33 V | ff_hot | met |
| offset drift, -40 to 85 C, 8 samples at tt (stretch) | at most 1 uV/C | 0.76 to 5.83 uV/C | tt sample 3 | missed |
| input noise density at 10 kHz (stretch) | at most 30 nV/rtHz | 24.9 to 29.1 nV/rtHz | ff_hot | met |
| test-mode shift-out, bits that differ from the trim code, 3 samples at tt (own) | 0 | 0 | | met |
| model against transistors, wake-up time (model_agreement) | at most 15 % | 1.7 to 2.5 % | tt | met |
| wake-up of the model (own) | at most 2 us | 0.67 to 1.76 us | ss_cold | met |
| trim range of the model at tt (own) | at least 12 mV | 12.69 mV | tt | met |
| failed checks of the logic testbenches around the model and the controller (logic_bench) | 0 | 0 | | met |
| unknown logic outputs after reset (Icarus) | 0 | 0 | | met |
| routed logic, violations (flow_violations) | 0 | 0 | | met |
| routed logic, worst setup slack, slow and fast, 5 % derate (flow_setup) | at least 0 ns | 61.39 ns | | met |
| routed logic, worst hold slack, slow and fast, 5 % derate (flow_hold) | at least 0 ns | 0.13 ns | | met |

The offset drift is worse than the 4.04 uV/C of commit 37f2e6b. The samples are other draws now, because the extracted trim lists its devices in another order and the second stage has new devices, and the untrimmed offset that the drift follows spans 271 to 1589 uV against 251 to 1381 uV before (doc/notes/offset_drift_stretch.rst). The nominal offset at ff_hot rose from 50.3 to 86.6 uV, because the repaired second stage leaves another residual within the half LSB that the search rounds to.

The two drawn leaves have configurations of their own, each with one row of the project's own. Both ended SIGNOFF PASS with zero DRC errors and an LVS match in the same run of commit a4cd9b5.

| leaf | row | limit | result | area | wiring |
|---|---|---|---|---|---|
| islet_pair | stage-one pole at ff_hot | at least 32 MHz | 32.4 MHz | 10322 um2 | 618 fF |
| islet_trim | step error at the carries 15 to 16 and 31 to 32, 8 samples at each corner | at most 0.3 LSB | 0.03 to 0.22 LSB | 6380 um2 | 522 fF |

`make cal` on commit fdcd6f9 printed an offset of +71.0 uV before calibration (raw bench, code zero, nominal devices) and -27.6 uV after, code +1, with 46.7 uV of decision noise, so an offset figure of 74.3 uV, and 17.12 us from enable to the final code. `make cal CORNER=ff_hot SAMPLE=2` on commit 6c79f2f printed +584.0 uV before and -14.3 uV after, code +5, with 46.7 uV of decision noise, and 17.11 us, in 2 min 55 s. Both runs predate the repairs.

The crossings of the specification's ranges were run outside CI with `make crossings` and, for the offset, the cal bench with another mismatch draw; every block works there and the results are in doc/crossings.rst. The cal bench with four other draws (seeds 11, 21, 22 and 23) at the three corners completed all 96 runs, 38.9 to 114.4 uV (doc/design_review.rst, F1). The pictures of the two leaves are doc/islet_pair.png and doc/islet_trim.png.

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

To build the two layouts into build/layout, check LU.b and the wide-metal spacings on them, and redraw their pictures:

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

A few changes from the block plan are worth knowing. The preset runs the amplifier as a follower for one cycle instead of forcing out and the output stage's gate, and the Miller switch sits on the output side of Cc. Rz is 2.1 kΩ, which puts a left-half-plane zero near 30 MHz for phase margin at ff_hot. The comparator's latch has no tail switch: its input devices sit on vss and conduct through the cross-coupled NMOS while strobe is low, so none of its nodes floats. The second stage's NMOS mirror is degenerated by rppd resistors, against its flicker noise. The analog level brings out fb, the feedback input of the preset follower, which the top level ties to out and a bench can break. doc/notes has the reason for each. There are thirteen level shifters, because half has one of its own, and the logic reports saturation on the sat port.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | the six leaf schematics, drawn in xschem |
| layout/ | the Magic Tcl scripts of the two drawn leaves, islet_pair and islet_trim |
| spice/ | the hand-written levels above the leaves: islet_analog.spice (leaves, shifters, the routes between leaves and the wiring inside the undrawn ones), islet_logic.spice (d_cosim wrapper), islet.spice (the IP) |
| rtl/ | the calibration logic, islet_ctrl |
| model/ | the real-number model of the whole IP, one block a file, and model/records/ for its long records |
| flow/ | the OpenROAD flow's configuration and constraints for islet_ctrl, and its measuring session |
| benches/ | the sign-off benches, one ngspice deck each, benches/block/ for the shifter, comparator and pair, benches/model/ for the model bench's block decks, and benches/crossings/ for the crossing runs |
| scripts/ | the build scripts: netlisting, logic, model, layout with EXTBlock, the own rule check, pictures, the model bench, the flow, `make cal`, `make crossings`, `make records` and `make datasheet` with its gnuplot script |
| tests/ | the logic testbenches, the tests of every measurement the project writes (benches, model, records, flow) and of the rule check, their cases, the project's test runner and the planted faults |
| signoff/ | the sign-off configurations (the whole IP and the two drawn leaves), the locked limits and the pending list |
| doc/ | the datasheet and its curves, the model, the records, the flow, the design review, the crossing runs, the pair's layout guide, the leaf pictures and the notes on design failures |

## Run times

A cal run at tt with nominal devices and the pair and trim extracted took 64.4 s on one ngspice thread, its .noise step included (`make cal`, commit fdcd6f9). A run stays under the 3 minutes allowed because the clock is a smooth source that sets no breakpoints and the time step is bounded at 50 ns.

`signoff run signoff/islet.toml`, as `make test` ran it on commit a4cd9b5, made 113 simulation runs for the specification's rows and the project's own (27 cal, 24 raw, 24 trim_step, 8 drift, 4 current, 3 each of bias, loop, preset_loop, noise, wake, test_mode and stress), 3 runs of the model bench, one of the logic bench and one of the flow, in 11 min 16 s on 8 cores, and then the three planted faults of that configuration in 2 min 14 s. The whole `make test`, with the own tests and the configurations of the two drawn leaves, took 14 min 9 s, against the 30 minutes allowed for `.ci/run`. From the times at which each run's files were written, the longest cal run took 62 s (ff_hot sample 8), the longest test_mode run 93 s, the longest stress run 64 s with its scan of every node, and the longest model run 76 s (ss_cold).
