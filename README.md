# islet

islet is a self-calibrating precision operational amplifier macro for the analog front end of a microcontroller, in IHP SG13G2. At power-up it nulls its own input offset by steering binary-weighted trim currents into taps of its input stage's rppd loads, found by a successive-approximation search of eight comparator decisions. It holds the code while it is powered down between conversions and wakes already nulled. A test pin runs the calibration and shifts the code out.

The design is at its first cut: every block is transistors on the schematic, the whole IP calibrates at the typical corner, and nothing is laid out yet.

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

The figures below come from one run of `signoff run signoff/islet.toml` on commit af5a7a6, on the schematic leaves with the estimated wire loads and no layout extracted. The verdict of that run was SIGNOFF OPEN, with every open item in `signoff/pending`. Each offset includes three sigma of the decision noise, taken from .noise at the same corner (45.2 uV at tt).

| row | limit | result | worst at | status | run |
|---|---|---|---|---|---|
| offset after calibration, tt, 4 mismatch samples (function_tt) | at most 150 uV | 47.1 to 104.1 uV | tt sample 2 | met, schematic | cal bench, `signoff run` of af5a7a6 |
| offset after calibration, nominal devices (function) | at most 150 uV | 48.7 to 73.3 uV | ss_cold | met, schematic | cal bench, `signoff run` of af5a7a6 |
| offset after calibration, 8 samples at each corner (offset) | at most 150 uV | 45.4 to 104.1 uV | tt sample 2 | met, schematic | cal bench, `signoff run` of af5a7a6 |
| offset before trim, 8 samples at each corner | reported | 47 to 2299 uV | | schematic | raw bench, `signoff run` of af5a7a6 |
| calibration time, enable to final code | at most 20 us | 17.11 to 17.14 us | ss_cold | met, schematic | cal bench, `signoff run` of af5a7a6 |
| open-loop DC gain | at least 70 dB | 111.5 to 128.8 dB | ff_hot | met on the schematic, extracted core not yet run | loop bench, `signoff run` of af5a7a6 |
| unity-gain frequency into 10 pF | at least 4 MHz | 5.38 to 7.81 MHz | ss_cold | met, schematic | loop bench, `signoff run` of af5a7a6 |
| phase margin into 10 pF | at least 55 deg | 56.3 to 62.3 deg | ff_hot | met, schematic | loop bench, `signoff run` of af5a7a6 |
| wake-up to 0.1 %, unity gain, 10 pF | at most 2 us | 0.69 to 1.71 us | ss_cold | met, schematic | wake bench, `signoff run` of af5a7a6 |
| supply current in normal operation, tt | at most 300 uA | 281.9 uA | tt | met, schematic | current bench, `signoff run` of af5a7a6 |
| vdd current in power-down, 85 C | at most 100 nA | 3.9 to 9.2 nA | ff_hot | met, schematic | current bench, `signoff run` of af5a7a6 |
| vdd_logic current in power-down, 85 C | reported | 2.6 to 172.5 nA | ff_hot | schematic | current bench, `signoff run` of af5a7a6 |
| bias start-up to 5 % | at most 1 us | 0.53 us | ff_hot | met, schematic | bias bench, `signoff run` of af5a7a6 |
| offset drift, -40 to 85 C, 8 samples at tt (stretch) | at most 1 uV/C | 0.25 to 6.56 uV/C | tt sample 8 | missed, schematic | drift bench, `signoff run` of af5a7a6 |
| input noise density at 10 kHz (stretch) | at most 30 nV/rtHz | 29.0 to 34.3 nV/rtHz | ff_hot | missed at tt and ff_hot, schematic | noise bench, `signoff run` of af5a7a6 |
| unknown logic outputs after reset (Icarus) | 0 | 0 | | met | logic bench, `signoff run` of af5a7a6 |
| model agreement, logic bench around the model, flow rows | | not built yet | | open | none |

`make cal` on the same commit printed an offset of +72.0 uV before calibration (raw bench, code zero, nominal devices) and -27.6 uV after, code +1, with 45.2 uV of decision noise, so an offset figure of 72.8 uV, and 17.11 us from enable to the final code.

## Running it

You need the tools below on the PATH and the IHP SG13G2 PDK under `$PDK_ROOT`.

| tool | used for |
|---|---|
| signoff | the project's sign-off: it runs every bench at every corner and judges each figure against the specification's limits. Only a last line of SIGNOFF PASS is signed off. |
| ngspice 45 with XSPICE d_cosim and ivlng | every analog bench, with the logic co-simulated in Icarus |
| xschem | netlisting the leaf schematics |
| Icarus Verilog 13 | the logic, its testbench and the co-simulation |
| tclsh 8.6 and make | the build and test scripts |

To calibrate the whole IP once at the typical corner and print the offset before and after, the code and the calibration time:

    make cal

To run the project's own tests and then `signoff run signoff/islet.toml` whole, as CI does:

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

The unit sink is 1/46 of the pair's tail, so the LSB is (Iu/Itail)·n·UT/8, about 96 µV at 27 °C, proportional to absolute temperature as the load-mismatch offset is.

Two changes from the block plan are worth knowing. The preset runs the amplifier as a follower for one cycle instead of forcing out and the output stage's gate, and the Miller switch sits on the output side of Cc (see doc/notes). There are thirteen level shifters, because half has one of its own, and the logic reports saturation on the sat port.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | the six leaf schematics, drawn in xschem |
| spice/ | the hand-written levels above the leaves: islet_analog.spice (leaves, shifters, wire loads), islet_logic.spice (d_cosim wrapper), islet.spice (the IP) |
| rtl/ | the calibration logic, islet_ctrl |
| benches/ | the sign-off benches, one ngspice deck each, and benches/block/ for the shifter and comparator |
| tests/ | the logic testbench, the project's test runner and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the notes on design failures |

## Run times

A cal run at tt with nominal devices took 41.4 s on one ngspice thread, and its .noise step a few seconds more (`make cal`, commit af5a7a6). A run stays under the 3 minutes allowed because the clock is a smooth source that sets no breakpoints and the time step is bounded at 50 ns.

`signoff run signoff/islet.toml` made 76 simulation runs for the specification rows (27 cal, 24 raw, 8 drift, 4 current, 3 each of bias, loop, noise and wake, and the logic test) and 3 loop runs for the planted fault. It took 5 min 2 s on 8 cores (38 min of CPU time). `.ci/run` on a clean clone with an empty HOME took 4 min 57 s in all on af5a7a6 and 5 min 18 s on the commit that moved the power-up supplies into one include, against the 30 minutes allowed.
