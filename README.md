# shrill-pulser

shrill-pulser is a single-channel transmit pulser hard macro for a wearable ultrasound patch, in SKY130 with the g5v0d10v5 devices. A 1.8 V trigger becomes a unipolar pulse from 0 V to VH (9 to 10 V) on a transducer element of 40 pF in parallel with 5 kOhm, plus 1 pF of bond capacitance. The high-side PMOS is driven by a floating-rail level shifter: its gate swings between VH and a floating rail about 4.7 V below it, set by diode-connected loads, so no gate ever sees more than 5.5 V. Enable is a pin; powered down, the output is held low.

```
 trig -> input_shifter -> trig5 -> nonoverlap -> hs_on, hs_off -> floating_shifter -> a -> high_predriver -> pg -> MP --+
                                     |    ^                          (vh, vfl)                (vh, vfl)  |              +-- out
                                     |    +----------------------- pg_back <-----------------------------+              |
                                     +--> ls_on -> low_predriver -> ng ----------------------------------------> MN ---+
 en   -> input_shifter -> en5 -> control -> ready (to nonoverlap), rail_on (to bias, floating_rail and logic_rail)
 bias -> currents for floating_rail, control and logic_rail      floating_rail -> vfl      logic_rail: vdd5, vh -> v5 for every 5 V block
```

Every block is a hand-written SPICE subcircuit in `cells/`, and `cells/pulser.spice` holds the instances of the top. Every block is drawn by a klayout.db script in `layout/`, with the device shapes that they share in `layout/shapes.py`, and `layout/pulser.py` assembles the whole macro, 179.4 x 400.4 um, with its own wiring and writes its LEF. Every bench of the macro simulates the whole macro extracted from that layout, and each block's own bench its block's extraction. The design is described in `doc/design.md`, and `doc/datasheet.md` is the integrator's datasheet.

The macro ships these views:

| View | File |
|---|---|
| Layout | build/gds/pulser.gds, built by `make gds`, not committed |
| Abstract | build/lef/pulser.lef, built by `make gds`, not committed |
| Netlist | cells/pulser.spice with the blocks' files in cells/ |
| Behavioural model, with power pins under `USE_POWER_PINS` | cells/pulser.v and cells/pulser_timing.vh |
| Datasheet | doc/datasheet.md |

![pulser](doc/layout_pulser.png)

The macro has no synthesised logic. It has no clock, and its sequencing runs on v5 from analog senses (pg_back and the wake timer) built from hand-drawn 5 V gates. The kit's only installed standard-cell library, sky130_fd_sc_hd, is a 1.8 V library, so there is no OpenROAD flow and no planted logic fault.

## Results

The figures below are from the `signoff run` of `.ci/run` in a clean clone of commit 2301b39 at the five corners of `signoff/corners.limits.toml`. In those runs the six drawn blocks are simulated from their extracted layouts and the rest of the macro as schematics with estimated wire loads. signoff's table labels every row "met on the schematic", because part of the macro stays a schematic, while its netlist folder shows the drawn blocks as extractions. Worst is the worst of the five corners. The model column is the Python model fitted at tt by the model bench of the same run.

| Row | Limit | tt | Worst (corner) | Model, tt |
|---|---|---|---|---|
| delay, trigger to output at 50% | at most 20 ns | 4.90 ns | 5.77 ns (ss_hot) | 4.87 ns |
| rise, 10% to 90% | at most 10 ns | 2.47 ns | 2.70 ns (ss_hot) | 2.35 ns |
| fall, 90% to 10% | at most 10 ns | 2.34 ns | 2.72 ns (ss_hot) | 2.15 ns |
| width of a 33 ns trigger | 28 to 38 ns | 34.65 ns | 35.55 ns (ss_hot) | 34.69 ns |
| swing | at least 95% of VH | 99.74% | 99.70% (ss_hot) | |
| power-down current, all rails | at most 500 nA | 61 nA | 184 nA (ff_hot) | |
| enable to the first good pulse | at most 2 us | 1.16 us | 1.26 us (ss_hot) | |
| enabled idle current, all rails | at most 50 uA at tt | 28.9 uA | | |
| largest gate-source voltage, pulse | at most 5.5 V | 4.89 V | 4.89 V (tt) | |
| largest gate-source voltage, stress | at most 5.5 V | 5.06 V | 5.06 V (tt) | |
| largest drain-source voltage, pulse and stress | at most 10.5 V | 10.07 V | 10.08 V (ff_cold) | |
| output through power-down and wake-up, no trigger | at most 0.5 V | 0.097 V | 0.097 V (tt) | |
| shoot-through charge (stretch) | at most 10% of C x VH | 0 | 0 | |
| delay sigma from mismatch, 30 samples (stretch) | at most 0.5 ns | 0.034 ns | | 0.026 ns |
| model delay less transistor delay, magnitude | at most 2 ns | 0.032 ns | 0.036 ns (ff_hot) | |

The glitch figure starts where each turn-off has brought the output below 1% of VH, so about 0.08 V of it is the tail of that turn-off. Shoot-through is read from the output stage's vh and vss straps, each counted only while its device's gate is at least 0.3 V into its swing, because an extracted output stage has no device currents to probe. MP's and MN's gates never overlap by that much, so it reads 0 where the device currents of the schematic gave 4e-6% at tt. The model's edges are about 0.12 ns faster than the transistors', because it takes the gates of MP and MN as steps at their middle.

The same run meets every row of the project's own (power-up in every order, the 64-pulse burst, the wake-up from a collapsed rail, device limits through collapse, the floating rail's sink and its load step, the logic rail's level, floor and wake-up). The logic rail is regulated: its follower's gate sits at a ground-referenced copy of the floating rail's reference string plus replicas of the follower and of a gate buffer, so enabled v5 holds 4.47 to 4.77 V over the corners (logic_rail bench, at most 5.0 V, in power-down too) and 4.77 to 4.83 V over 30 mismatch samples at ff_hot. Pulses from ready keep v5 at or above 4.22 V (wake bench, ss_hot, at least 3.8 V), a 64-pulse burst at or above 4.15 V (ss_hot), and no wake-up, including one after a short power-down, lifts v5 past 4.85 V. With the two kicks that set the old worst figures softened, the largest gate-source voltage is 4.89 V in the pulse bench, 5.06 V in stress and 4.94 V in collapse (rows of the project's own at 5.2 V, every corner). The floating rail's sink carries 2.5 to 7.7 mA at 0.2 V of error (at least 1 mA), and the rail's recovery from a 1 mA load step never passes its settled level by more than 0.23% of its first excursion (at most 10%). `signoff/pending` holds one item, found outside CI by the crossings: the floating rail's settled level at ff_passive_high is 4.378 V against its 4.4 V floor, because bias, which feeds the floating rail's string, runs on the now lower v5. The whole `.ci/run` took 3,688 s on 8 cores and 24,000 s of CPU, against 1,143 s for commit 052f79f; other simulations shared the machine for most of that run, but a second clean-clone run with the machine to itself was still in the pulser configuration after 35 minutes, so CI now runs about twice the 30-minute goal. Which bench grew has not been found yet.

The drawn blocks, each signed off by its own configuration (DRC in KLayout and Magic's full rules, LVS, and rows on the block alone at every corner on its extraction), with figures from the same run:

| Block | Area | Extracted wiring | Row, worst corner |
|---|---|---|---|
| floating_shifter | 250.8 um2 | 42 fF | a_fall 0.42 ns, at most 0.5 ns (ss_hot) |
| high_predriver | 517.9 um2 | 113 fF | pg_fall 0.75 ns, at most 1.0 ns (ss_hot) |
| low_predriver | 419.2 um2 | 72 fF | ng_rise 0.68 ns, at most 0.9 ns (ss_hot) |
| output_stage | 2,567.6 um2 | 795 fF | out_rise 2.72 ns and out_fall 2.93 ns, at most 3.5 ns (ss_hot) |
| floating_rail | 36,472.7 um2 | 9,615 fF | rail_level 4.65 V, 4.4 to 5.1 V (ff_hot) |
| logic_rail | 13,021.7 um2 | 2,280 fF | rail_floor 4.12 V, at least 3.8 V (ss_hot) |

The six drawn blocks cover 53,250 um2. What is still schematic (the two input shifters, nonoverlap, control and bias) holds 182 transistors and 8 resistors, which we estimate at 3,000 to 5,000 um2 drawn, so about 91 to 95% of the blocks' area is drawn, before the top's own wiring. The floating rail's reservoir (36 tiles, 192 pF at tt) and the logic rail's decoupling (12 tiles) take 80% of it. Most of the extracted wiring of the two rails lies between their own plates, so it adds to their capacitance.

Five faults are planted, each a patch that signoff applies to a copy of the project. The figures are from the faults checks of the same run:

| Fault | Slip | Caught by |
|---|---|---|
| sink_clamp_to_ground | the sink's gate clamp resistor is strapped to vss instead of vfl, in the drawing and the schematic alike | standby_current, in the pulser configuration |
| mn_a_tenth_as_wide | MN's fingers drawn 2 um tall for 20 um, in the drawing and the schematic alike, which the model's fall time reads | fall, in the pulser configuration |
| vfl_pwell_without_deep_nwell | the high predriver's vfl p-well drawn without its deep n-well | LVS of the high predriver |
| vfl_band_onto_vh_spine | the floating rail's vfl band drawn out over the reservoir's vh spine | LVS of the floating rail |
| trig_en_pins_exchanged | the top's trig and en pins exchanged in its pin table | LVS of the whole macro |

A patch that changed only the schematic of a drawn block would no longer reach the simulation, which uses the extraction, so both circuit faults change the drawing too. On patched copies of the project they read 2.7 to 10.4 uA of standby current at the five corners (standby bench, extracted floating rail, `signoff sim` on a copy of the working tree that became commit 3160307) and 18.4 ns (ff_cold) and 22.7 ns (tt) of fall (pulse bench, extracted output stage, `signoff sim` on a copy of commit bfb348f's working tree).

## Model

`model/pulser.py` writes the delay, the width distortion (output width less trigger width), the rise and fall times and the delay's mismatch spread as sums of block terms. The rising delay is the input shifter, the rising dead time, the floating shifter and the high predriver, plus the time for MP's on-current, with its cascode, to charge 41 pF in parallel with 5 kOhm to half of VH. The falling delay is the input shifter's fall, hs_off's lag, the floating shifter's restore, the high predriver's rise, the pg_back sense, the floor of the low-side release and the low predriver, plus MN's discharge from the level that MP left. Each block term is its value at the corner, scaled by a power law in VH, VDD5, VDD and absolute temperature.

The model bench `model` in `signoff/pulser.toml` runs `model/bench.py`. At each corner it simulates the seven decks in `model/decks/` through the corner's header and netlist, at the corner and at one step of each variable, fits the terms and their exponents, and writes `parameters.json` in its run folder. At tt it also runs 10 mismatch samples of the rising path and adds their spreads in quadrature. It then runs the pulse bench's deck on the same netlist and prints `delay_error_ns` (row model_delay) with the model's and the transistors' delay, width distortion, rise and fall. `make plots` draws the model's curves against VH, VDD5 and temperature with the transistor points of the five corners, for the datasheet.

The table compares the model with the transistors in the CI run of 2301b39, each corner with its own fit. Width distortion, rise and fall are given as model / transistors.

| Corner | Model delay | Transistor delay | Error (row model_delay, at most 2 ns) | Width distortion | Rise | Fall |
|---|---|---|---|---|---|---|
| tt | 4.87 ns | 4.90 ns | 0.032 ns | 1.69 / 1.66 ns | 2.35 / 2.47 ns | 2.15 / 2.34 ns |
| ss_cold | 5.18 ns | 5.20 ns | 0.020 ns | 2.06 / 2.01 ns | 2.19 / 2.30 ns | 2.19 / 2.36 ns |
| ss_hot | 5.75 ns | 5.77 ns | 0.023 ns | 2.52 / 2.55 ns | 2.58 / 2.70 ns | 2.52 / 2.72 ns |
| ff_cold | 4.29 ns | 4.32 ns | 0.031 ns | 1.46 / 1.41 ns | 2.14 / 2.26 ns | 1.99 / 2.18 ns |
| ff_hot | 4.74 ns | 4.78 ns | 0.036 ns | 1.83 / 1.83 ns | 2.48 / 2.61 ns | 2.27 / 2.49 ns |

The model's delay spread from 10 mismatch samples of each rising-path block at tt is 0.026 ns, against 0.034 ns from 30 samples of the whole macro (row delay_sigma).

## Use

The pulse bench at the typical corner, the whole macro into its load, after drawing every block that has a layout (every simulating target draws them first):

    make pulse

The tests, exactly as CI runs them (the unit tests of the measurement scripts and the model, the layout, then every sign-off configuration):

    make test

`make behavioural` runs the testbench of `cells/pulser.v`, the pin-level Verilog model for chip-level simulation, in Icarus Verilog with and without power pins (part of `make test`). `make antenna CELL=pulser` runs Magic's antenna check with the kit's rules on the whole macro, or on any drawn block, and fails on any violation. The macro has none, nor has any block (`make antenna` on the layout of commit 6de08b6, and on each block at commit 062b7c8). `make package` runs the pulse through a package's bond wires and decoupling at the five corners (`doc/datasheet.md`, Application). `make bench BENCH=stress CORNER=ss_hot` runs any other bench at one corner. `make plots` runs the pulse, burst and model benches at the corners that the datasheet shows and draws its plots into `doc/`. Three sweeps are too long for CI and keep their tables in `doc/`: `make powerup` (all six supply orders at every corner, `doc/powerup.md`), `make burst` (the 64-pulse burst at every corner, `doc/burst.md`) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges, `doc/crossings.md`). `tools/sweep_table.py` turns their logs into those tables. The power-up and burst tables come from commit 052f79f, with six blocks extracted, and were not rerun for the regulated logic rail or the whole macro. The crossings table comes from commit 2301b39, on the schematic.

## Tools

The checks need the machine's `signoff` command, ngspice 45, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, plus Python 3 with NumPy, pytest and the klayout module. `.ci/run` installs make and Icarus Verilog with apt where they are missing, NumPy and pytest with pip, and klayout with pip where the layout Python lacks it. `make plots` also needs matplotlib, installed with pip, which CI does not use. `signoff run` is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. The limits are locked copies in `signoff/pulser.limits.toml` and `signoff/corners.limits.toml`, which are never edited here.
