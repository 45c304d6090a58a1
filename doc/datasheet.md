# shrill-pulser datasheet

shrill-pulser is a single-channel transmit pulser hard macro for a wearable ultrasound patch, in SKY130 with the g5v0d10v5 devices. A 1.8 V trigger on `trig` drives `out` from 0 V to VH for as long as the trigger is high, into a transducer element of 40 pF in parallel with 5 kOhm plus 1 pF of bond pad. The high-side PMOS is driven from a floating rail about 4.7 V below VH, so no gate sees more than 5.5 V at a VH of 10 V. `en` powers the macro down between bursts. Powered down, the output is held low and the macro draws less than 0.25 uA from all its supplies.

![Output pulse](pulse.png)

The pulse above is a 33 ns trigger into the specified load at three corners, with the floating shifter and both predrivers simulated from their extracted layouts. It was drawn by `make plots` on commit c6d8b78, before the output stage and the two rails were drawn and redesigned, and was not redrawn for the whole macro. At tt its delay was 4.93 ns against the 5.44 ns of the table below.

## Pins

| Pin | Direction | Domain | Edge | Layer | Position (um) | Description |
|---|---|---|---|---|---|---|
| trig | input | vdd | left | met3 | x 0 to 1.0, y 143.9 to 144.7 | Trigger. The output follows it while the macro is ready. |
| vdd | supply | | left | met3 | x 0 to 1.0, y 145.0 to 146.2 | 1.8 V logic supply for the two input level shifters. |
| en | input | vdd | left | met3 | x 0 to 1.0, y 165.6 to 166.4 | Enable. High wakes the macro, low powers it down. |
| vdd5 | supply | | left | met2 | x 0 to 1.0, y 63.4 to 70.4 | 5 V supply. The internal logic rail v5 is regulated from it to about 4.7 V while enabled, or rides just under it when vdd5 is lower, and sits a diode drop below it when powered down. |
| vh | supply | | right | met2 | x 176.9 to 179.4, y 111.675 to 186.455 | High-voltage supply, 9 to 10 V. While enabled it also feeds the logic rail's reference string and gate buffer, about 1.5 uA. |
| out | output | vh | right | met3 | x 176.9 to 179.4, y 94.755 to 186.455 | Pulser output to the transducer element. Held low while powered down. |
| vss | ground | | right | met2 | x 176.9 to 179.4, y 94.755 to 109.625 | Ground and substrate. |

The macro is 179.4 x 400.395 um with its origin at the lower left corner, and the positions are those of `build/lef/pulser.lef`, which `make gds` writes. The logic pins sit on the left edge and the output pins on the right edge, where the output stage's vh, vss and out plates end. out runs on met3 over the vh and vss pins on met2, so the integrator's straps reach each of them from outside the edge on its own layer. vdd5 sits on the left edge below the logic pins, at the logic rail that it feeds. The internal `ready` signal rises about 1 us after `en` and gates the trigger. It is not brought out to a pin.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| vh | 9.0 | 10.0 | 10.0 | V |
| vdd5 | 4.5 | 5.0 | 5.5 | V |
| vdd | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 25 | 70 | C |
| Load | | 40 pF parallel 5 kOhm, plus 1 pF | | |
| Trigger and enable source | | 50 Ohm, 1 ns edges | | |

The supplies may come up in any order while `en` and `trig` are low, each rising from zero over 10 us or longer (powerup bench). A vh that rises much faster, ahead of vdd5, can turn MP on while vdd5 ramps and pulse out up to vh (Power-up below). Every figure below was simulated with each supply fed through 1 Ohm.

## Electrical characteristics

Min, typical and max are over the five corners of the sign-off: tt (25 C, nominal supplies), ss_cold and ss_hot (slow process, 0 C and 70 C, vh 9 V, vdd5 4.5 V, vdd 1.62 V), ff_cold and ff_hot (fast process, 0 C and 70 C, vh 10 V, vdd5 5.5 V, vdd 1.98 V). Typical is tt. "Extracted" means the whole macro extracted from its layout. "Block, extracted" is a bench of one block on its own extraction. "Model" is the Python model fitted at that corner. Every figure comes from the `signoff run` of the clean-clone CI run of commit ef416ee. Figures in the sections below come from the same run and the same kind of netlist as the table row they repeat, unless they name another source.

| Parameter | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Delay, trig rising at 50% to out at 50% | 4.80 | 5.44 | 6.44 | ns | extracted, pulse bench |
| Rise time, 10% to 90% of vh | 2.24 | 2.45 | 2.68 | ns | extracted, pulse bench |
| Fall time, 90% to 10% of vh | 2.15 | 2.30 | 2.69 | ns | extracted, pulse bench |
| Output width at 50% for a 33 ns trigger | 35.23 | 35.55 | 36.48 | ns | extracted, pulse bench |
| Output swing | 99.71 | 99.75 | 99.77 | % of vh | extracted, pulse bench |
| Delay of the eighth pulse of a 15 MHz burst | 4.84 | 5.48 | 6.53 | ns | extracted, stress bench |
| Delay spread from mismatch, 1 sigma (tt, 30 samples) | | 0.041 | | ns | extracted, pulse bench |
| Shoot-through charge, both gates 0.3 V or more into their swing | | 0 | 0 | % of 41 pF x vh | extracted, pulse bench |
| Shoot-through charge, largest of single triggers from 1.6 to 2.8 ns | | 0 | 0 | % of 41 pF x vh | extracted, short_trigger bench |
| Power-down current, all supplies | 12 | 61 | 184 | nA | extracted, standby bench |
| Enabled idle current, all supplies (tt only) | | 28.9 | | uA | extracted, idle bench |
| Enable to the first full pulse | 0.96 | 1.16 | 1.36 | us | extracted, wake bench |
| Output with no trigger, through power-down and wake-up | 0.07 | 0.09 | 0.10 | V | extracted, stress bench |
| Output after a 1.5 ns trigger | 0.002 | 0.002 | 0.002 | V | extracted, stress bench |
| Rising dead time, trig5 to hs_on | 2.60 | 3.04 | 3.73 | ns | block, extracted, nonoverlap bench |
| Shortest trigger that drives out past half of vh, in 0.05 ns steps | 1.80 | 2.10 | 2.40 | ns | extracted, short_trigger bench |
| vh less vfl, settled | 4.65 | 4.71 | 4.75 | V | block, extracted, floating_rail bench |
| vh less vfl, lowest through 64 pulses at 15 MHz (ss only) | 4.46 | | 4.57 | V | extracted, burst bench, ss_hot and ss_cold |
| Floating rail's sink current at 0.2 V of error | 2.5 | 6.0 | 7.7 | mA | block, extracted, floating_rail bench |
| v5, enabled and idle | 4.47 | 4.73 | 4.77 | V | block, extracted, logic_rail bench |
| v5, lowest under pulses from ready after a wake-up | 4.22 | 4.47 | 4.47 | V | extracted, wake bench |
| v5, lowest through 64 pulses at 15 MHz (ss only) | 4.10 | | 4.25 | V | extracted, burst bench, ss_hot and ss_cold |
| Largest gate-source voltage, any device, any bench | | 5.03 | 5.03 | V | extracted, pulse, stress and collapse benches |
| Largest drain-source voltage, any device, any bench | | 10.08 | 10.08 | V | extracted, pulse, stress and collapse benches |
| Delay | 4.72 | 5.34 | 6.32 | ns | model |
| Model delay less transistor delay, magnitude | 0.013 | 0.018 | 0.019 | ns | model against the blocks extracted one by one, model bench |
| Delay spread from mismatch, 1 sigma (tt) | | 0.017 | | ns | model, 10 samples of each rising-path block |

The output's glitch figure is read from where each turn-off has brought the output below 1% of vh, so most of its 0.10 V is the tail of that turn-off rather than a glitch.

The five corners pair slow devices with low supplies and fast devices with high ones. At the other pairings (`make crossings`, schematic, commit 2301b39) the internal v5 stays within 4.42 to 4.79 V at rest and at or above 4.05 V in a burst, and the largest gate-source voltage in a pulse is 5.16 V. One figure misses there: with fast devices at 0 C and high resistors, vh less vfl settles at 4.38 V, under the 4.4 V of its design window.

## Timing

The output follows the trigger with a delay of about 5.5 ns, and its width is the trigger's plus 2.2 to 3.5 ns. The rising path is the input shifter, the rising dead time, the floating shifter and the high predriver, then MP's charge of the load to half of vh. The falling path is longer because the low-side switch waits until MP is off: hs_off restores the floating shifter, pg returns to vh, the pg_back sense confirms it, and only then does the low predriver turn MN on.

The rising dead time also filters short triggers. The input shifter and the trigger gate stretch a trigger on its way to nonoverlap, so the shortest trigger at the pin that drives out past half of vh is shorter than the dead time, 2.10 ns at tt and 1.80 to 2.40 ns over the corners (extracted, short_trigger bench, 0.05 ns steps). A trigger within a few picoseconds of it can give a partial pulse, and a 1.5 ns trigger moves the output by less than 3 mV. In a burst at 15 MHz the eighth pulse is at most 0.09 ns later than a lone pulse (ss_hot, extracted, stress and pulse benches), and 64 pulses hold vh less vfl above 4.45 V and v5 above 4.10 V (extracted, burst bench, ss_hot).

A pulse that is cut short, by the trigger or by `en` falling, still ends with the normal falling sequence. Every trigger, even one too short to pass, ends with hs_off restoring the high side, and MN is released only after that restore and once pg_back has stayed high for the 1 ns floor. So a trigger near the shortest that passes gives no pulse, a partial one or a full one, but MP and MN do not conduct together. Single triggers from 1.6 to 2.8 ns in 0.05 ns steps show no shoot-through at any corner (extracted, short_trigger bench), and neither do steps of 5 ps across the shortest passing trigger of each corner (extracted, the same bench with `--at first=... --at step=0.005 --at cap=0.05`, `signoff sim` on the working tree that became commit d56544a, Design failures).

![Delay, width distortion and edge rates against supply and temperature](model_curves.png)

The curves above come from the model, each fitted at its own corner, and the dots are the extracted core at that corner (model bench, `make plots` on commit c6d8b78, before the output stage and the two rails were drawn and redesigned; not redrawn). The figures in this paragraph are the model's, fitted at tt in the CI run of 052f79f. A sweep on transistors would be too long for CI. At tt the delay hardly depends on vh (4.91 ns at 9 V, 4.84 ns at 10 V), because the floating rail sets MP's gate drive whatever vh is. It rises from 4.66 ns at 0 C to 5.16 ns at 70 C. The width distortion depends most on vdd5 and temperature, from 1.75 ns at 4.5 V to 1.39 ns at 5.5 V and from 1.39 ns at 0 C to 1.85 ns at 70 C, because the falling path runs through more 5 V logic than the rising one. It depends less on vdd5 than it did with the old logic rail (2.5 to 1.6 ns), because at tt v5 now moves half as much as vdd5 (4.85 V at 5.0 V and 5.10 V at 5.5 V, rail deck of the same model bench). The model's rise and fall are about 0.12 ns shorter than the transistors', because it takes the gates of MP and MN as steps.

## Power-down and wake-up

With `en` low, `ready` falls at once, any pulse in progress ends normally, and then the floating rail and its bias turn off. MN holds the output low and the macro draws 12 to 184 nA from all its supplies. The floating rail may drift anywhere from vh less 5.4 V up to vh during a long sleep, and the output stays low throughout.

When `en` rises, the floating rail settles within 0.72 us from either end of its power-down range (block, extracted, floating_rail bench), and the internal `ready` rises 0.92 to 1.13 us after `en` at the nominal bias current (block, extracted, control bench). Triggers that arrive before `ready` are ignored, and a trigger that is already high when `ready` rises is ignored until it falls. The first full pulse, meeting the delay and the swing, leaves 0.96 to 1.36 us after `en`. Through the whole wake-up the output stays below 1.0 mV when no pulse is due, and pulses from `ready` on keep v5 at or above 4.22 V (extracted, wake bench).

![Floating rail through a 64-pulse burst](burst_rail.png)

The burst above was drawn by `make plots` on commit c6d8b78, with the old sink, and was not redrawn. The present floors are in the table of electrical characteristics.

## Power-up

With `en` and `trig` low, the three supplies may ramp up in any of the six orders, each from zero over 10 us or longer. The output stays below 22 mV, and once all three are up vh draws at most 6.2 uA (extracted, powerup bench, in the orders that CI runs; all six orders at every corner are in the power-up sweep table of the design notes). That current fades to 0.87 uA after 370 us as the floating rail settles against its clamp, from the powerup deck at ff_hot run by hand to 400 us in an earlier session (Design failures, "MP conducting after power-up with vh first").

A vh that rises much faster than 10 us, ahead of vdd5, is outside this condition and fails. The reservoir carries vfl up with vh, and while vdd5 passes about 1 V the 5 V logic that drives the floating shifter is undefined, so the shifter's latch can be set and MP turned on before MN holds out low. With every supply ramped in 1 us in the order vh, vdd5, vdd, out rose to 9.99 V at tt and ff_cold and to 8.98 V at ss_hot, and with 1.5 us ramps still to 9.97 V at tt and 9.96 V at ff_cold. Ramps of 2 us gave 30 mV at tt and 23 mV at ff_cold (extracted, powerup bench with `--at order=1 --at ramp=...`, `signoff sim` on commit d56544a).

## Application

The macro has no decoupling of its own between vh and vss, so the package must provide it close to the pins. Each output edge draws up to 226 mA from vh and returns up to 476 mA through vss (ff_cold, output stage bench on the extracted block, `signoff sim` on commit 9716014), within about 2 ns, and the inductance in series with vh, vss and out rings against the element and the pad. The rows hold at the five corners with:

| Pin | Inductance to the package | Decoupling on the package side |
|---|---|---|
| vh | 0.1 nH, 0.1 Ohm | 100 nF to ground, 50 mOhm and 0.1 nH in series |
| vss | 0.1 nH, 0.1 Ohm | |
| out | 0.1 nH, 0.1 Ohm | |
| vdd5 | 2 nH, 0.1 Ohm | 100 nF, as on vh |
| vdd | 2 nH, 0.1 Ohm | 100 nF, as on vh |
| trig, en | 2 nH | |

0.1 nH on vh, vss and out is a bump or several short bond wires in parallel. The package bench (`benches/package.sp`, `make package`) runs the pulse bench through these parts on the whole extracted macro. In `make package` on commit d56544a:

| Corner | Delay | Rise | Fall | Width | Largest drain-source | Largest gate-source | vss bounce on the die | v5 floor |
|---|---|---|---|---|---|---|---|---|
| tt | 5.42 ns | 2.40 ns | 2.28 ns | 35.57 ns | 10.30 V | 4.91 V | 0.62 V | 4.46 V |
| ss_cold | 5.80 ns | 2.23 ns | 2.32 ns | 36.04 ns | 9.18 V | 4.85 V | 0.46 V | 4.31 V |
| ss_hot | 6.43 ns | 2.64 ns | 2.68 ns | 36.50 ns | 9.14 V | 4.77 V | 0.37 V | 4.27 V |
| ff_cold | 4.79 ns | 2.19 ns | 2.12 ns | 35.25 ns | 10.33 V | 4.88 V | 0.67 V | 4.42 V |
| ff_hot | 5.30 ns | 2.54 ns | 2.44 ns | 35.62 ns | 10.26 V | 4.90 V | 0.56 V | 4.41 V |

Every row of the pulse holds, with the drain-source voltage the closest (at most 10.5 V). The die's vh rings up to 10.40 V at ff_cold, and vss bounces by up to 0.67 V against the board's ground. In earlier runs, before the last change to nonoverlap, 0.3 nH on vh, vss and out took the drain-source voltage to 10.71 V at ff_cold, and 1 nH there with 0.5 nH in series with each capacitor to 11.12 V at tt, both over the limit, so these pins need the low inductance above (package bench at those values, `signoff sim` on the working tree of commit 9716014).

## Layout

The macro is 179.4 x 400.4 um (71,831 um2, the LEF's size), drawn as one GDS that `make gds` builds from the blocks' own scripts and `layout/pulser.py`. Every figure above the Application section comes from the whole macro extracted from that layout. The floating rail's reservoir takes the top half and the logic rail's decoupling the bottom fifth, and the logic, the core and the output stage share the channel between them. The output stage sits on the right edge, so vh, vss and out leave the macro straight from its plates.

![pulser](layout_pulser.png)

| Block | Area | Extracted wiring capacitance |
|---|---|---|
| floating_shifter | 252.5 um2 | 42 fF |
| high_predriver | 517.9 um2 | 113 fF |
| low_predriver | 420.2 um2 | 72 fF |
| output_stage | 2,567.6 um2 | 795 fF |
| floating_rail | 36,472.7 um2 | 9,615 fF |
| logic_rail | 13,021.7 um2 | 2,280 fF |
| input_shifter (two) | 240.9 um2 each | 29 fF |
| nonoverlap | 4,750.0 um2 | 442 fF |
| control | 2,706.3 um2 | 96 fF |
| bias | 2,978.7 um2 | 86 fF |
| pulser, the whole macro | 71,831 um2 | 13,839 fF |

The areas and wiring come from the blocks' own configurations and from the macro's (`signoff/pulser_macro.toml`) in the CI run that the README names. The blocks cover 64,170 um2 together, the input shifter twice, and the rest is the gaps that the wells need between blocks and the top's wiring lanes.

![floating_shifter](layout_floating_shifter.png) ![high_predriver](layout_high_predriver.png) ![low_predriver](layout_low_predriver.png)

![output_stage](layout_output_stage.png)

![floating_rail](layout_floating_rail.png) ![logic_rail](layout_logic_rail.png)

![input_shifter](layout_input_shifter.png) ![nonoverlap](layout_nonoverlap.png)

![control](layout_control.png) ![bias](layout_bias.png)

The layout pictures are drawn by `tools/layout_pictures.py` from `make gds`.

## Views

| View | File | Made by |
|---|---|---|
| Layout | build/gds/pulser.gds | `make gds` (not committed) |
| Abstract | build/lef/pulser.lef | `make gds` (not committed) |
| Netlist | cells/pulser.spice and the block files in cells/ | hand-written |
| Behavioural model | cells/pulser.v, with cells/pulser_timing.vh | hand-written |

`cells/pulser.v` models the macro at its pins for a chip-level simulation. Its supply pins are under `USE_POWER_PINS`. Once ready, out follows trig after the typical delays (5.44 ns rising, 7.99 ns falling, so a 33 ns trigger gives 35.55 ns), and out is low while en is low or any supply is off. A supply at x or z makes out x. The view's trigger filter is the rising dead time (3.04 ns), its merge window the falling less the rising delay (2.55 ns), and its ready time the first full pulse of the wake bench (1.16 us after en). The macro passes somewhat shorter triggers (2.10 ns at tt, short_trigger bench), merges somewhat longer gaps (two 33 ns triggers 3 ns apart give one pulse at tt, with out above 9.8 V throughout, in a probe run on the whole extracted macro of commit d56544a) and is ready a little earlier (ready rises 0.92 to 1.13 us after en, control bench). So for triggers and gaps of a few nanoseconds, and for triggers just before 1.16 us, the view is not the macro. The view also drops the output at once when en falls, where the macro ends a pulse in progress with its normal falling sequence, up to about 7.99 ns later. Its testbench (`tests/behavioural/pulser_tb.sv`, `make behavioural`, part of CI) checks the view against these figures and fails on any x or z on out.
