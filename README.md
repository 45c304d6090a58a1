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

RESULTS_TABLE

## Use

The pulse bench at the typical corner, the whole transistor-level macro into its load:

    make pulse

The tests, exactly as CI runs them (the unit tests of the measurement script, then every sign-off configuration):

    make test

`make bench BENCH=stress CORNER=ss_hot` runs any other bench at one corner.

## Tools

The checks need the machine's `signoff` command, ngspice 45 and the SKY130 PDK under `$PDK_ROOT`, plus Python 3 with NumPy and pytest (`.ci/run` installs the Python packages). `signoff run` is the project's sign-off. The last line of its output is the verdict, and only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`, which CI prints. The limits are locked copies in `signoff/pulser.limits.toml` and `signoff/corners.limits.toml`, which are never edited here.
