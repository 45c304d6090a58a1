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

The figures below are from the `signoff run` of `.ci/run` in a clean clone of commit ef416ee at the five corners of `signoff/corners.limits.toml`. Every bench of the macro runs on the whole macro extracted from its layout (13.8 pF of extracted wiring), and signoff's table marks these netlists "configured". Worst is the worst of the five corners. The model column is the Python model fitted at tt by the model bench of the same run.

| Row | Limit | tt | Worst (corner) | Model, tt |
|---|---|---|---|---|
| delay, trigger to output at 50% | at most 20 ns | 5.44 ns | 6.44 ns (ss_hot) | 5.34 ns |
| rise, 10% to 90% | at most 10 ns | 2.45 ns | 2.68 ns (ss_hot) | 2.35 ns |
| fall, 90% to 10% | at most 10 ns | 2.30 ns | 2.69 ns (ss_hot) | 2.15 ns |
| width of a 33 ns trigger | 28 to 38 ns | 35.55 ns | 36.48 ns (ss_hot) | 35.28 ns |
| swing | at least 95% of VH | 99.75% | 99.71% (ss_hot) | |
| power-down current, all rails | at most 500 nA | 61 nA | 184 nA (ff_hot) | |
| enable to the first good pulse | at most 2 us | 1.16 us | 1.36 us (ss_hot) | |
| enabled idle current, all rails | at most 50 uA at tt | 28.9 uA | | |
| largest gate-source voltage, pulse | at most 5.5 V | 4.89 V | 4.90 V (ff_hot) | |
| largest gate-source voltage, stress | at most 5.5 V | 5.02 V | 5.02 V (tt) | |
| largest drain-source voltage, pulse and stress | at most 10.5 V | 10.07 V | 10.07 V (ff_cold) | |
| output through power-down and wake-up, no trigger | at most 0.5 V | 0.088 V | 0.097 V (ff_cold) | |
| shoot-through charge (stretch) | at most 10% of C x VH | 0 | 0 | |
| shoot-through of single triggers from 1.6 to 2.8 ns (own row short_shoot) | at most 10% of C x VH | 0 | 0 | |
| delay sigma from mismatch, 30 samples (stretch) | at most 0.5 ns | 0.041 ns | | 0.017 ns |
| model delay less transistor delay, magnitude | at most 2 ns | 0.018 ns | 0.019 ns (ff_hot) | |

The glitch figure starts where each turn-off has brought the output below 1% of VH, so most of it is the tail of that turn-off. Shoot-through is read from the vh and vss pins, each counted only while its device's gate is at least 0.3 V into its swing. Each pin also carries the rest of the macro's current, so the figure is an upper bound, and it reads 0. The model bench compares the model with the blocks extracted one by one and joined by `cells/pulser.spice`, without the top's wiring, which is 0.08 ns faster at tt than the whole macro (5.36 against 5.44 ns). The model's edges are about 0.1 ns faster than the transistors', because it takes the gates of MP and MN as steps at their middle.

The same run meets every row of the project's own (power-up in every order with 10 us ramps, the 64-pulse burst, the wake-up from a collapsed rail, device limits through collapse, the floating rail's sink and its load step, the logic rail's level, floor and wake-up). Enabled v5 holds 4.47 to 4.77 V over the corners (logic_rail bench, at most 5.0 V, in power-down too) and 4.76 to 4.83 V over 30 mismatch samples at ff_hot. Pulses from ready keep v5 at or above 4.22 V (wake bench, ss_hot, at least 3.8 V), and a 64-pulse burst at or above 4.10 V (ss_hot). The largest gate-source voltage is 4.90 V in the pulse bench, 5.02 V in stress and 5.03 V in collapse (rows of the project's own at 5.2 V, every corner). Single triggers from 1.6 to 2.8 ns in 0.05 ns steps show no shoot-through at any corner (short_trigger bench, row short_shoot), and the shortest of them that drives out past half of VH is 2.10 ns at tt, from 1.80 ns (ff_cold) to 2.40 ns (ss_hot). The floating rail's sink carries 2.5 to 7.7 mA at 0.2 V of error (at least 1 mA). `signoff/pending` holds three items: the floating rail's settled level at the crossing ff_passive_high (4.378 V against its 4.4 V floor, found outside CI by the crossings), the macro's area, 71,831 um2 against the 70,000 um2 goal, and the bipolar return-to-zero stage, which is not built.

The clean-clone `.ci/run` of commit ef416ee, with the locked limits beside it (lock check passed in every configuration), took 3,630 s (61 minutes) on 8 cores, with 22,932 s of CPU, of which the pulser configuration took 20,716 s and the floating rail's 1,148 s. The figures quoted here read as in the earlier clean-clone runs of f2a17ef and 762501b (compared for the tables above and the rails' figures): the layout change of ef416ee moves only hvi and psdm, and Magic's extraction of the floating shifter, both predrivers and the whole macro is the same line for line (`signoff extract` of each on the GDS of 0efcc6c and of ef416ee); only the floating shifter's and the low predriver's areas grew. The run is over the 30-minute goal. The machine of the last runs is about half as fast as the one of the earlier runs: the floating rail's configuration, which none of the last changes touched, took 1,148 to 1,655 s of CPU in the clean-clone runs of f2a17ef, 762501b and ef416ee against 596 s in the clean-clone run of commit 936b8ff (1,562 s in all then), and the pulse bench alone at tt took 90 s with its extraction (`signoff sim` on commit f2a17ef) against the 43 s recorded for it. The short_trigger bench took 208 to 232 s a corner, about 1,100 s of the CPU, in the run of f2a17ef. The benches' time steps were set no finer than their edges need, which took the pulse bench from 94 s to 43 s at tt on the whole extraction (`signoff sim` on the working tree of commit 6de08b6, `doc/failures.md`).

Every block and the whole macro are signed off in their own configurations (DRC in KLayout and Magic's full rules, LVS, and rows at every corner on the extraction), with figures from the same run:

| Block | Area | Extracted wiring | Row, worst corner |
|---|---|---|---|
| floating_shifter | 252.5 um2 | 42 fF | a_fall, at most 0.5 ns |
| high_predriver | 517.9 um2 | 113 fF | pg_fall, at most 1.0 ns |
| low_predriver | 420.2 um2 | 72 fF | ng_rise, at most 0.9 ns |
| output_stage | 2,567.6 um2 | 795 fF | out_rise and out_fall, at most 3.5 ns |
| floating_rail | 36,472.7 um2 | 9,615 fF | rail_level 4.65 V, 4.4 to 5.1 V (ff_hot) |
| logic_rail | 13,021.7 um2 | 2,280 fF | rail_floor 4.12 V, at least 3.8 V (ss_hot) |
| input_shifter | 240.9 um2 | 29 fF | shifter_delay 0.70 ns, at most 1.5 ns (ss_hot) |
| nonoverlap | 4,750.0 um2 | 442 fF | dead_time 2.60 ns, 2.0 to 4.5 ns (ff_cold) |
| control | 2,706.3 um2 | 96 fF | ready_time 0.92 us, 0.8 to 1.5 us (ff_cold) |
| bias | 2,978.7 um2 | 86 fF | rail_bias 4.63 uA, 3.3 to 4.7 uA (ff_cold) |
| pulser, the whole macro, with its LEF | 71,831 um2 | 13,839 fF | macro_delay 6.44 ns, at most 20 ns (ss_hot) |

The blocks cover 64,170 um2 (the input shifter twice) of the macro's 71,831 um2 (179.4 x 400.4 um, the LEF's size), and the rest is the gaps that the wells need between blocks and the top's wiring lanes. The floating rail's reservoir (36 tiles, 192 pF at tt) and the logic rail's decoupling (12 tiles) take 69% of it.

The pins sit on the macro's edges, as the LEF gives them (x, y in um from the lower left corner):

| Pin | Edge, layer | Position |
|---|---|---|
| trig | left, met3 | x 0 to 1.0, y 143.9 to 144.7 |
| vdd | left, met3 | x 0 to 1.0, y 145.0 to 146.2 |
| en | left, met3 | x 0 to 1.0, y 165.6 to 166.4 |
| vdd5 | left, met2 | x 0 to 1.0, y 63.4 to 70.4 |
| vh | right, met2 | x 176.9 to 179.4, y 111.675 to 186.455 |
| out | right, met3 | x 176.9 to 179.4, y 94.755 to 186.455 |
| vss | right, met2 | x 176.9 to 179.4, y 94.755 to 109.625 |

The macro has no decoupling between vh and vss of its own. Every pulse row holds at the five corners with 0.1 nH on each of vh, vss and out and 100 nF at the package on vh, vdd5 and vdd (package bench on the whole extracted macro, `make package` on commit d56544a), and with 0.3 nH on those pins the drain-source voltage reached 10.71 V at ff_cold (the same bench, `signoff sim` on the working tree of commit 9716014, before the last change to nonoverlap). The datasheet's Application section gives the whole set of parts and figures.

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

The tests, exactly as CI runs them (the unit tests of the measurement scripts and the model, the layout, the kit's enclosures of diffusion and taps that the sign-off decks do not report, then every sign-off configuration):

    make test

`make behavioural` runs the testbench of `cells/pulser.v`, the pin-level Verilog model for chip-level simulation, in Icarus Verilog with and without power pins (part of `make test`). `make implants` checks on every drawn block and on the macro that hvi encloses each diffusion and tap that it touches by 0.18 um (diff/tap.22), and psdm and nsdm theirs by 0.125 um (psd.5a, psd.5b, nsd.5a, nsd.5b), and fails on any miss (part of `make test`; `doc/design.md`, The whole macro). `make antenna CELL=pulser` runs Magic's antenna check with the kit's rules on the whole macro, or on any drawn block, and fails on any violation. The macro has none, nor has any block (`make antenna` on the layout of commit 6de08b6, and on each block at commit 062b7c8). `make package` runs the pulse through a package's bond wires and decoupling at the five corners (`doc/datasheet.md`, Application). `make bench BENCH=stress CORNER=ss_hot` runs any other bench at one corner. The short_trigger bench sweeps single triggers from 1.6 to 2.8 ns in 0.05 ns steps, and its parameters give a finer look at one corner, for example `signoff sim signoff/pulser.toml short_trigger --corner ff_hot --at first=1.93 --at step=0.005 --at cap=0.05` (5 ps steps across the shortest trigger that passes there, with the time step capped at 0.05 ns). `make plots` runs the pulse, burst and model benches at the corners that the datasheet shows and draws its plots into `doc/`. Three sweeps are too long for CI and keep their tables in `doc/`: `make powerup` (all six supply orders at every corner, `doc/powerup.md`), `make burst` (the 64-pulse burst at every corner, `doc/burst.md`) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges, `doc/crossings.md`). `tools/sweep_table.py` turns their logs into those tables. The power-up and burst tables come from commit 052f79f, with six blocks extracted, and were not rerun for the regulated logic rail or the whole macro. The crossings table comes from commit 2301b39, on the schematic.

## Tools

The checks need the machine's `signoff` command, ngspice 45, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, plus Python 3 with NumPy, pytest and the klayout module. `.ci/run` installs make and Icarus Verilog with apt where they are missing, NumPy and pytest with pip, and klayout with pip where python3 lacks it (the unit tests draw their layouts with it too); python3 then also draws the layout where the machine's layout Python lacks klayout. `make plots` also needs matplotlib, installed with pip, which CI does not use. `signoff run` is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. The limits are locked copies in `signoff/pulser.limits.toml` and `signoff/corners.limits.toml`, which are never edited here.
