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

The figures below come from the run of `signoff run signoff/islet.toml` that `.ci/run` made on a clean clone of commit 26858b0, with islet_pair and islet_trim extracted from their layout and the other leaves on the schematic with estimated wire loads. Every row of the specification and of the project's own was met there, and the runs on commits 815f7e9 and 945dd04 gave the same figures for the rows that they had. The run's one failed item was the planted logic fault, whose bench then gave no figure; commit beb4a72 fixed that (doc/notes/logic_bench_exit.rst). `.ci/run` on a clean clone of commit 414b854 then ended SIGNOFF PASS on all three configurations, the planted faults caught, with the same figures, in 16 min 25 s, and so did the run on commit f1b4b8c, in 18 min 22 s. Each offset includes three sigma of the decision noise, taken from .noise with the amplifier in the preset state at the same corner (46.7 uV at tt, 42.9 at ss_cold, 47.6 at ff_hot). The rows marked as the project's own are not in the specification. The datasheet has the same figures at each corner.

| row | limit | result | worst at | status |
|---|---|---|---|---|
| offset after calibration, tt, 4 mismatch samples (function_tt) | at most 150 uV | 47.9 to 86.9 uV | tt sample 3 | met |
| offset after calibration, nominal devices (function) | at most 150 uV | 50.3 to 74.5 uV | ss_cold | met |
| offset after calibration, 8 samples at each corner (offset) | at most 150 uV | 47.9 to 100.5 uV | tt sample 5 | met |
| offset before trim, 8 samples at each corner | reported | 251 to 1381 uV | | |
| calibration time, enable to final code | at most 20 us | 17.11 to 17.14 us | ss_cold | met |
| open-loop DC gain, extracted core in place | at least 70 dB | 111.5 to 128.8 dB | ff_hot | met |
| unity-gain frequency into 10 pF | at least 4 MHz | 5.51 to 7.96 MHz | ss_cold | met |
| phase margin into 10 pF | at least 55 deg | 65.7 to 72.3 deg | ff_hot | met |
| phase margin of the preset follower (own) | at least 55 deg | 66.6 to 73.7 deg | ff_hot | met |
| wake-up to 0.1 %, unity gain, 10 pF, worst of codes 0 and +-127 | at most 2 us | 0.67 to 1.73 us | ss_cold | met |
| supply current in normal operation, tt | at most 300 uA | 281.9 uA | tt | met |
| vdd current in power-down, 85 C | at most 100 nA | 4.0 to 9.1 nA | ff_hot | met |
| vdd_logic current in power-down, 85 C | reported | 2.6 to 172.5 nA | ff_hot | |
| bias start-up to 5 % | at most 1 us | 0.53 us | ff_hot | met |
| trim step error 15 to 16, 8 samples at each corner (own) | at most 35 uV | 1.8 to 22.3 uV | ff_hot sample 6 | met |
| trim step error 31 to 32, 8 samples at each corner (own) | at most 35 uV | 3.2 to 31.8 uV | ff_hot sample 6 | met |
| trim step error 63 to 64, 8 samples at each corner | reported | 11.9 to 32.8 uV | | |
| offset drift, -40 to 85 C, 8 samples at tt (stretch) | at most 1 uV/C | 0.61 to 4.04 uV/C | tt sample 3 | missed |
| input noise density at 10 kHz (stretch) | at most 30 nV/rtHz | 29.0 to 34.3 nV/rtHz | ff_hot | missed at tt and ff_hot |
| test-mode shift-out, bits that differ from the trim code, 3 samples at tt (own) | 0 | 0 | | met |
| model against transistors, wake-up time (model_agreement) | at most 15 % | 4.8 to 9.5 % | ff_hot | met |
| wake-up of the model (own) | at most 2 us | 0.73 to 1.77 us | ss_cold | met |
| trim range of the model at tt (own) | at least 12 mV | 12.69 mV | tt | met |
| failed checks of the logic testbenches around the model and the controller (logic_bench) | 0 | 0 | | met |
| unknown logic outputs after reset (Icarus) | 0 | 0 | | met |
| routed logic, violations (flow_violations) | 0 | 0 | | met |
| routed logic, worst setup slack, slow and fast, 5 % derate (flow_setup) | at least 0 ns | 61.39 ns | | met |
| routed logic, worst hold slack, slow and fast, 5 % derate (flow_hold) | at least 0 ns | 0.13 ns | | met |

The two drawn leaves have configurations of their own, each with one row of the project's own. Both ended SIGNOFF PASS with zero DRC errors and an LVS match in the same `.ci/run` of commit 26858b0.

| leaf | row | limit | result | area | wiring |
|---|---|---|---|---|---|
| islet_pair | stage-one pole at ff_hot | at least 32 MHz | 32.4 MHz | 10322 um2 | 618 fF |
| islet_trim | step error at the carries 15 to 16 and 31 to 32, 8 samples at each corner | at most 0.3 LSB | 0.04 to 0.17 LSB | 6258 um2 | 517 fF |

`make cal` on commit fdcd6f9 printed an offset of +71.0 uV before calibration (raw bench, code zero, nominal devices) and -27.6 uV after, code +1, with 46.7 uV of decision noise, so an offset figure of 74.3 uV, and 17.12 us from enable to the final code. `make cal CORNER=ff_hot SAMPLE=2` on commit 6c79f2f printed +584.0 uV before and -14.3 uV after, code +5, with 46.7 uV of decision noise, and 17.11 us, in 2 min 55 s.

The crossings of the specification's ranges were run outside CI with `make crossings`; every block works there and the results are in doc/crossings.rst. The pictures of the two leaves are doc/islet_pair.png and doc/islet_trim.png.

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

`signoff run signoff/islet.toml` on commit 26858b0 made 110 simulation runs for the specification's rows and the project's own (27 cal, 24 raw, 24 trim_step, 8 drift, 4 current, 3 each of bias, loop, preset_loop, noise, wake and test_mode), 3 runs of the model bench, one of the logic bench and one of the flow, in 14 min 7 s on 8 cores, and then the three planted faults of that configuration in 3 min 30 s. `.ci/run` on a clean clone of that commit with an empty HOME, which also runs the own tests and the configurations of the two drawn leaves, took 18 min 52 s in all, against the 30 minutes allowed. From the times at which each run's deck and log were written, the longest cal run took 77 s (ss_cold sample 4), the longest test_mode run 121 s and the longest model run 116 s (ss_cold, 70 to 80 s of it the transistors' wake).
