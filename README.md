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

Every block is a hand-written SPICE subcircuit in `cells/`, and `cells/pulser.spice` holds the instances and the estimated wire loads. The design is described in `doc/design.md`.

## Results

The figures below are schematic figures (no layout is drawn yet) from the `signoff run` of `.ci/run` in a clean clone of commit "Pull a and b up through vfl-gated loads", at the five corners of `signoff/corners.limits.toml`. Worst is the worst of the five corners.

| Row | Limit | tt | Worst (corner) |
|---|---|---|---|
| delay, trigger to output at 50% | at most 20 ns | 4.78 ns | 5.73 ns (ss_hot) |
| rise, 10% to 90% | at most 10 ns | 2.44 ns | 2.71 ns (ss_hot) |
| fall, 90% to 10% | at most 10 ns | 2.50 ns | 3.17 ns (ss_hot) |
| width of a 33 ns trigger | 28 to 38 ns | 33.90 ns | 34.78 ns (ss_hot) |
| swing | at least 95% of VH | 99.75% | 99.71% (ss_hot) |
| power-down current, all rails | at most 500 nA | 74 nA | 218 nA (ff_hot) |
| enable to the first good pulse | at most 2 us | 1.06 us | 1.16 us (ss_hot) |
| enabled idle current, all rails | at most 50 uA at tt | 28.7 uA | |
| largest gate-source voltage, pulse and stress | at most 5.5 V | 4.84 V | 5.32 V (ff_hot, stress) |
| largest drain-source voltage, pulse and stress | at most 10.5 V | 10.03 V | 10.04 V (ff_hot, stress) |
| output through power-down and wake-up, no trigger | at most 0.5 V | | 7 uV (ff_hot) |
| shoot-through charge (stretch) | at most 10% of C x VH | 4e-6 % | 1.4e-4 % (ff_hot) |
| delay sigma from mismatch, 30 samples (stretch) | at most 0.5 ns | 0.034 ns | |
| model delay against transistors | at most 2 ns | not built | |

The floating rail's sink carries 0.13 to 0.29 mA at 0.2 V of error, against the 1 mA of the plan, which stays an open row. Everything not built yet (the Python model, the three drawn blocks and their extraction, the layout fault) is listed in `signoff/pending`.

## Use

The pulse bench at the typical corner, the whole transistor-level macro into its load:

    make pulse

The tests, exactly as CI runs them (the unit tests of the measurement script, then every sign-off configuration):

    make test

`make bench BENCH=stress CORNER=ss_hot` runs any other bench at one corner.

## Tools

The checks need the machine's `signoff` command, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, plus Python 3 with NumPy and pytest (`.ci/run` installs the Python packages). `signoff run` is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. The limits are locked copies in `signoff/pulser.limits.toml` and `signoff/corners.limits.toml`, which are never edited here.
