# shrill-pulser datasheet

shrill-pulser is a single-channel transmit pulser hard macro for a wearable ultrasound patch, in SKY130 with the g5v0d10v5 devices. A 1.8 V trigger on `trig` drives `out` from 0 V to VH for as long as the trigger is high, into a transducer element of 40 pF in parallel with 5 kOhm plus 1 pF of bond pad. The high-side PMOS is driven from a floating rail about 4.7 V below VH, so no gate sees more than 5.5 V at a VH of 10 V. `en` powers the macro down between bursts. Powered down, the output is held low and the macro draws less than 0.25 uA from all its supplies.

![Output pulse](pulse.png)

The pulse above is a 33 ns trigger into the specified load at three corners, with the floating shifter and both predrivers simulated from their extracted layouts. It was drawn by `make plots` on commit c6d8b78, whose circuits are those of the run below, and its delay, width and edges equal that run's.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| trig | input | vdd | Trigger. The output follows it while the macro is ready. |
| en | input | vdd | Enable. High wakes the macro, low powers it down. |
| out | output | vh | Pulser output to the transducer element. Held low while powered down. |
| vdd | supply | | 1.8 V logic supply for the two input level shifters. |
| vdd5 | supply | | 5 V supply. The internal logic rail v5 sits a diode drop below it. |
| vh | supply | | High-voltage supply, 9 to 10 V. |
| vss | ground | | Ground and substrate. |

The internal `ready` signal rises about 1 us after `en` and gates the trigger. It is not brought out to a pin.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vh | 9.0 | 10.0 | 10.0 | V |
| vdd5 | 4.5 | 5.0 | 5.5 | V |
| vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 25 | 70 | C |
| Load | | 40 pF parallel 5 kOhm, plus 1 pF | | |
| Trigger and enable source | | 50 Ohm, 1 ns edges | | |

The supplies may come up in any order while `en` and `trig` are low. Every figure below was simulated with each supply fed through 1 Ohm.

## Electrical characteristics

Min, typical and max are over the five corners of the sign-off: tt (25 C, nominal supplies), ss_cold and ss_hot (slow process, 0 C and 70 C, vh 9 V, vdd5 4.5 V, vdd 1.62 V), ff_cold and ff_hot (fast process, 0 C and 70 C, vh 10 V, vdd5 5.5 V, vdd 1.98 V). Typical is tt. "Extracted core" means the whole macro on transistors with the floating shifter and both predrivers extracted from their layouts and every other block a schematic with estimated wire loads. "Schematic" is a bench of one block. "Model" is the Python model fitted at that corner. Every figure comes from the `signoff run` of the clean-clone CI run of commit 9fff49c. Figures in the sections below come from the same run and the same kind of netlist as the table row they repeat, unless they name another source.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Delay, trig rising at 50% to out at 50% | 4.27 | 4.93 | 5.92 | ns | extracted core, pulse bench |
| Rise time, 10% to 90% of vh | 2.20 | 2.44 | 2.71 | ns | extracted core, pulse bench |
| Fall time, 90% to 10% of vh | 2.00 | 2.44 | 3.11 | ns | extracted core, pulse bench |
| Output width at 50% for a 33 ns trigger | 34.20 | 34.84 | 36.19 | ns | extracted core, pulse bench |
| Output swing | 99.71 | 99.75 | 99.77 | % of vh | extracted core, pulse bench |
| Delay of the eighth pulse of a 15 MHz burst | 4.31 | 5.01 | 6.13 | ns | extracted core, stress bench |
| Delay spread from mismatch, 1 sigma (tt, 30 samples) | | 0.035 | | ns | extracted core, pulse bench |
| Shoot-through charge | | 4e-6 | 1.4e-4 | % of 41 pF x vh | extracted core, pulse bench |
| Power-down current, all supplies | 16 | 74 | 218 | nA | extracted core, standby bench |
| Enabled idle current, all supplies (tt only) | | 28.7 | | uA | extracted core, idle bench |
| Enable to the first full pulse | 0.95 | 1.06 | 1.16 | us | extracted core, wake bench |
| Output with no trigger, through power-down and wake-up | 0.06 | 0.09 | 0.09 | V | extracted core, stress bench |
| Output after a 1.5 ns trigger | 0.001 | 0.002 | 0.002 | V | extracted core, stress bench |
| Rising dead time (minimum trigger width) | 2.20 | 2.57 | 3.13 | ns | schematic, nonoverlap bench |
| vh less vfl, settled | 4.66 | 4.72 | 4.73 | V | schematic, floating_rail bench |
| vh less vfl, lowest through 64 pulses at 15 MHz (ss_cold, ss_hot only) | 4.33 | | 4.46 | V | extracted core, burst bench |
| Largest gate-source voltage, any device, any bench | | 4.82 | 5.19 | V | extracted core, pulse, stress and collapse benches |
| Largest drain-source voltage, any device, any bench | | 10.07 | 10.10 | V | extracted core, pulse, stress and collapse benches |
| Delay | 4.24 | 4.90 | 5.90 | ns | model |
| Model delay less transistor delay, magnitude | 0.011 | 0.026 | 0.041 | ns | model against extracted core, model bench |
| Delay spread from mismatch, 1 sigma (tt) | | 0.026 | | ns | model, 10 samples of each rising-path block |

The output's glitch figure is read from where each turn-off has brought the output below 1% of vh, so most of its 0.09 V is the tail of that turn-off rather than a glitch.

## Timing

The output follows the trigger with a delay of about 5 ns, and its width is the trigger's plus 1.2 to 3.2 ns. The rising path is the input shifter, the rising dead time, the floating shifter and the high predriver, then MP's charge of the load to half of vh. The falling path is longer because the low-side switch waits until MP is off: hs_off restores the floating shifter, pg returns to vh, the pg_back sense confirms it, and only then does the low predriver turn MN on.

A trigger shorter than the rising dead time (2.2 ns at ff_cold) is filtered, and a 1.5 ns trigger moves the output by less than 3 mV. In a burst at 15 MHz the eighth pulse is at most 0.21 ns later than a lone pulse (ss_hot, extracted core, stress and pulse benches), and 64 pulses hold vh less vfl above 4.33 V (extracted core, burst bench).

A pulse that is cut short, by the trigger or by `en` falling, still ends with the normal falling sequence, so MP and MN never conduct together.

![Delay, width distortion and edge rates against supply and temperature](model_curves.png)

The curves above come from the model, each fitted at its own corner, and the dots are the extracted core at that corner (model bench, `make plots` on commit c6d8b78). The fitted parameters of those runs are identical to the ones in the CI run of 9fff49c, and the figures in this paragraph are the model's, fitted at tt. A sweep on transistors would be too long for CI. At tt the delay hardly depends on vh (4.96 ns at 9 V, 4.90 ns at 10 V), because the floating rail sets MP's gate drive whatever vh is. It rises from 4.73 ns at 0 C to 5.20 ns at 70 C. The width distortion depends most on vdd5, from 2.5 ns at 4.5 V to 1.6 ns at 5.5 V, because the falling path runs through more 5 V logic than the rising one. The model's rise and fall are about 0.1 ns shorter than the transistors', because it takes the gates of MP and MN as steps.

## Power-down and wake-up

With `en` low, `ready` falls at once, any pulse in progress ends normally, and then the floating rail and its bias turn off. MN holds the output low and the macro draws 16 to 218 nA from all its supplies. The floating rail may drift anywhere from vh less 5.4 V up to vh during a long sleep, and the output stays low throughout.

When `en` rises, the floating rail settles within 0.63 us from either end of its power-down range (schematic, floating_rail bench), and the internal `ready` rises 0.91 to 1.11 us after `en` (schematic, control bench). Triggers that arrive before `ready` are ignored, and a trigger that is already high when `ready` rises is ignored until it falls. The first full pulse, meeting the delay and the swing, leaves at most 1.16 us after `en`. Through the whole wake-up the output stays below 3 mV when no pulse is due (extracted core, wake bench).

![Floating rail through a 64-pulse burst](burst_rail.png)

## Power-up

With `en` and `trig` low, the three supplies may ramp up in any of the six orders. The output stays below 21 mV, and once all three are up vh draws at most 5.9 uA (extracted core, powerup bench; all six orders at every corner are in the power-up sweep table of the design notes). That current fades to 0.87 uA after 370 us as the floating rail settles against its clamp, from the powerup deck at ff_hot run by hand to 400 us in an earlier session (Design failures, "MP conducting after power-up with vh first").

## Layout

The floating shifter and both predrivers are drawn, and their areas and extracted wiring below come from their own configurations in the CI run of 9fff49c. The output pair, the floating rail and the 5 V logic are placed as schematics with the estimated wire loads of the top level.

| Block | Area | Extracted wiring capacitance |
|---|---|---|
| floating_shifter | 250.8 um2 | 42 fF |
| high_predriver | 517.9 um2 | 113 fF |
| low_predriver | 419.2 um2 | 72 fF |

![floating_shifter](layout_floating_shifter.png) ![high_predriver](layout_high_predriver.png) ![low_predriver](layout_low_predriver.png)
