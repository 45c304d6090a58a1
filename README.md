# shrill-pulser

shrill-pulser is a single-channel transmit pulser hard macro for a wearable ultrasound patch, in SKY130 with the g5v0d10v5 devices. A 1.8 V trigger becomes a unipolar pulse from 0 V to VH (9 to 10 V) on a transducer element of 40 pF in parallel with 5 kOhm, plus 1 pF of bond capacitance. The high-side PMOS is driven by a floating-rail level shifter: its gate swings between VH and a floating rail about 4.7 V below it, set by diode-connected loads, so no gate ever sees more than 5.5 V. Enable is a pin; powered down, the output is held low.

```
 trig -> input_shifter -> trig5 -> nonoverlap -> hs_on, hs_off -> floating_shifter -> a -> high_predriver -> pg -> MP --+
                                     |    ^                          (vh, vfl)                (vh, vfl)  |              +-- out
                                     |    +----------------------- pg_back <-----------------------------+              |
                                     +--> ls_on -> low_predriver -> ng ----------------------------------------> MN ---+
 en   -> input_shifter -> en5 -> control -> ready (to nonoverlap), rail_on (to bias and floating_rail)
 bias -> currents for floating_rail and control      floating_rail -> vfl      logic_rail: vdd5 -> v5 for every 5 V block
```

Every block is a hand-written SPICE subcircuit in `cells/`, and `cells/pulser.spice` holds the instances and the estimated wire loads. The floating shifter and both predrivers are drawn by `layout/core.py`, and every bench of the macro simulates their extracted layouts. The design is described in `doc/design.md`, and `doc/datasheet.md` is the integrator's datasheet.

The macro has no synthesised logic. It has no clock, and its sequencing runs on v5 from analog senses (pg_back and the wake timer) built from hand-drawn 5 V gates. The kit's only installed standard-cell library, sky130_fd_sc_hd, is a 1.8 V library, so there is no OpenROAD flow and no planted logic fault.

## Results

The figures below are from the `signoff run` of `.ci/run` in a clean clone of commit 9fff49c at the five corners of `signoff/corners.limits.toml`, except the first column. In those runs the floating shifter and both predrivers are simulated from their extracted layouts and the rest of the macro as schematics with estimated wire loads. signoff's table labels every row "met on the schematic", because most of the macro stays a schematic, while its netlist folder shows the three drawn blocks as extractions. The first column is the same benches at tt with every block as a schematic (`signoff sim --schematic` on commit 0662069, whose circuits are those of 9fff49c). Worst is the worst of the five corners.

| Row | Limit | Schematic, tt | Extracted core, tt | Extracted core, worst (corner) | Model, tt |
|---|---|---|---|---|---|
| delay, trigger to output at 50% | at most 20 ns | 4.86 ns | 4.93 ns | 5.92 ns (ss_hot) | 4.90 ns |
| rise, 10% to 90% | at most 10 ns | 2.44 ns | 2.44 ns | 2.71 ns (ss_hot) | 2.32 ns |
| fall, 90% to 10% | at most 10 ns | 2.44 ns | 2.44 ns | 3.11 ns (ss_hot) | 2.36 ns |
| width of a 33 ns trigger | 28 to 38 ns | 34.19 ns | 34.84 ns | 36.19 ns (ss_hot) | 34.98 ns |
| swing | at least 95% of VH | 99.75% | 99.75% | 99.71% (ss_hot) | |
| power-down current, all rails | at most 500 nA | 74 nA | 74 nA | 218 nA (ff_hot) | |
| enable to the first good pulse | at most 2 us | 1.06 us | 1.06 us | 1.16 us (ss_hot) | |
| enabled idle current, all rails | at most 50 uA at tt | 28.7 uA | 28.7 uA | | |
| largest gate-source voltage, pulse | at most 5.5 V | 4.82 V | 4.82 V | 5.13 V (ff_hot) | |
| largest gate-source voltage, stress | at most 5.5 V | 4.81 V | 4.81 V | 5.13 V (ff_hot) | |
| largest drain-source voltage, pulse and stress | at most 10.5 V | 10.05 V | 10.06 V | 10.06 V (tt) | |
| output through power-down and wake-up, no trigger | at most 0.5 V | 0.087 V | 0.089 V | 0.090 V (ff_cold) | |
| shoot-through charge (stretch) | at most 10% of C x VH | 4e-6 % | 4e-6 % | 1.4e-4 % (ff_hot) | |
| delay sigma from mismatch, 30 samples (stretch) | at most 0.5 ns | | 0.035 ns | | 0.026 ns |
| model delay less transistor delay, magnitude | at most 2 ns | | 0.026 ns | 0.041 ns (ff_hot) | |

The glitch figure starts where each turn-off has brought the output below 1% of VH, so about 0.09 V of it is the tail of that turn-off. The model column is the Python model fitted at tt by the model bench of the same run. Its delay lies within 0.011 to 0.041 ns of the transistors at every corner. Its edges are about 0.1 ns faster than the transistors', because it takes the gates of MP and MN as steps at their middle. The same run meets every row of the project's own (power-up in every order, the 64-pulse burst, the wake-up from a collapsed rail, device limits through collapse) except rail_sink: the floating rail's sink carries 0.12 to 0.28 mA at 0.2 V of error against the 1 mA of the plan. Three attempts are recorded in `doc/failures.md`, and the row stays open in `signoff/pending`. The whole `.ci/run` took 489 s on 8 cores.

The drawn blocks, each signed off by its own configuration (DRC in KLayout and Magic's full rules, LVS, one row on the block alone at every corner on its extraction), with figures from the same run:

| Block | Area | Extracted wiring | Row, worst corner |
|---|---|---|---|
| floating_shifter | 250.8 um2 | 42 fF | a_fall 0.42 ns, at most 0.5 ns (ss_hot) |
| high_predriver | 517.9 um2 | 113 fF | pg_fall 0.75 ns, at most 1.0 ns (ss_hot) |
| low_predriver | 419.2 um2 | 72 fF | ng_rise 0.68 ns, at most 0.9 ns (ss_hot) |

Three faults are planted, each a patch that signoff applies to a copy of the project. The figures are from the faults check of the same run, on the extracted core:

| Fault | Slip | Caught by |
|---|---|---|
| sink_clamp_to_ground | the sink's gate clamp resistor returns to ground instead of to vfl | standby_current, 2.7 to 10.4 uA over the five corners |
| mn_a_tenth_as_wide | MN drawn 24 um wide for 240 um, which the model's fall time reads | fall, 18.3 to 28.7 ns over the five corners |
| vfl_pwell_without_deep_nwell | the high predriver's vfl p-well drawn without its deep n-well | LVS of the high predriver |

## Model

`model/pulser.py` writes the delay, the width distortion (output width less trigger width), the rise and fall times and the delay's mismatch spread as sums of block terms. The rising delay is the input shifter, the rising dead time, the floating shifter and the high predriver, plus the time for MP's on-current, with its cascode, to charge 41 pF in parallel with 5 kOhm to half of VH. The falling delay is the input shifter's fall, hs_off's lag, the floating shifter's restore, the high predriver's rise, the pg_back sense, the floor of the low-side release and the low predriver, plus MN's discharge from the level that MP left. Each block term is its value at the corner, scaled by a power law in VH, VDD5, VDD and absolute temperature.

The model bench `model` in `signoff/pulser.toml` runs `model/bench.py`. At each corner it simulates the seven decks in `model/decks/` through the corner's header and netlist, at the corner and at one step of each variable, fits the terms and their exponents, and writes `parameters.json` in its run folder. At tt it also runs 10 mismatch samples of the rising path and adds their spreads in quadrature. It then runs the pulse bench's deck on the same netlist and prints `delay_error_ns` (row model_delay) with the model's and the transistors' delay, width distortion, rise and fall. `make plots` draws the model's curves against VH, VDD5 and temperature with the transistor points of the five corners, for the datasheet.

The table compares the model with the extracted core in the CI run of 9fff49c, each corner with its own fit. Width distortion, rise and fall are given as model / transistors.

| Corner | Model delay | Transistor delay | Error (row model_delay, at most 2 ns) | Width distortion | Rise | Fall |
|---|---|---|---|---|---|---|
| tt | 4.90 ns | 4.93 ns | 0.026 ns | 1.98 / 1.84 ns | 2.32 / 2.44 ns | 2.36 / 2.44 ns |
| ss_cold | 5.35 ns | 5.36 ns | 0.011 ns | 2.85 / 2.73 ns | 2.19 / 2.30 ns | 2.73 / 2.83 ns |
| ss_hot | 5.90 ns | 5.92 ns | 0.017 ns | 3.25 / 3.19 ns | 2.59 / 2.71 ns | 2.99 / 3.10 ns |
| ff_cold | 4.24 ns | 4.27 ns | 0.031 ns | 1.37 / 1.20 ns | 2.09 / 2.20 ns | 1.93 / 2.00 ns |
| ff_hot | 4.67 ns | 4.71 ns | 0.041 ns | 1.65 / 1.52 ns | 2.41 / 2.54 ns | 2.16 / 2.24 ns |

The model's delay spread from 10 mismatch samples of each rising-path block at tt is 0.026 ns, against 0.035 ns from 30 samples of the whole macro (row delay_sigma).

## Use

The layout of the drawn core, then the pulse bench at the typical corner, the whole macro into its load:

    make gds
    make pulse

The tests, exactly as CI runs them (the unit tests of the measurement scripts and the model, the layout, then every sign-off configuration):

    make test

`make bench BENCH=stress CORNER=ss_hot` runs any other bench at one corner. `make plots` runs the pulse, burst and model benches at the corners that the datasheet shows and draws its plots into `doc/`. Three sweeps are too long for CI and keep their tables in `doc/`: `make powerup` (all six supply orders at every corner, `doc/powerup.md`), `make burst` (the 64-pulse burst at every corner, `doc/burst.md`) and `make crossings` (each block's shortest bench at the crossings of the specification's ranges, `doc/crossings.md`). `tools/sweep_table.py` turns their logs into those tables.

## Tools

The checks need the machine's `signoff` command, ngspice 45, Magic, Netgen and the SKY130 PDK under `$PDK_ROOT`, plus Python 3 with NumPy, pytest and the klayout module. `.ci/run` installs make with apt where it is missing, NumPy and pytest with pip, and klayout with pip where the layout Python lacks it. `make plots` also needs matplotlib, installed with pip, which CI does not use. `signoff run` is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. The limits are locked copies in `signoff/pulser.limits.toml` and `signoff/corners.limits.toml`, which are never edited here.
