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

RESULTS_TABLE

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
| xschem/ | the six leaf schematics, typed out by scripts/schematic.tcl from the device lists in xschem/src/ |
| spice/ | the hand-written levels above the leaves: islet_analog.spice (leaves, shifters, wire loads), islet_logic.spice (d_cosim wrapper), islet.spice (the IP) |
| rtl/ | the calibration logic, islet_ctrl |
| benches/ | the sign-off benches, one ngspice deck each, and benches/block/ for the shifter and comparator |
| tests/ | the logic testbench, the project's test runner and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the notes on design failures |

## Run times

RUN_TIMES
