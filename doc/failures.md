# Design failures

Each entry is a failure met in simulation, its cause and what was done about it. Open ones are also in `signoff/pending`. Every figure here is a schematic figure from a `signoff sim` run of the bench that the entry names, unless it names the CI run of the README.

## Decoupling capacitor with no model
The logic rail's gate capacitor was first drawn 100 um long, and ngspice stopped with "could not find a valid modelname". The kit's g5v0d10v5 models are binned only up to 20 um of length. The capacitor is now 50 fingers of 20 um.

## Logic rail too high at ff_hot
With a bleed of four stacked 20 um diodes the bleed was only 28 nA at ff_hot, the rail's diode sat deep in weak inversion and v5 reached 5.198 V against the 5.2 V ceiling. Three diodes drew 311 nA, too much of the power-down budget because the rail stays up when powered down. Three diodes of two 20 um halves each give 152 nA and 5.15 V at ff_hot (logic_rail bench).

## Wake timer charged by itimer alone
A timer capacitor charged only by the bias current could not hold its window: at tt it moved from 1.43 us to 0.77 us as itimer went from 0.7 to 1.3 uA. A switched res_high_po from v5 now charges the same capacitor together with itimer, and ready rises 0.87 to 1.21 us after en5 at every corner (control bench). Note that ready therefore no longer proves that bias is running.

## ls_on released while hs_on was still held
In the stress bench at tt, a 3 ns trigger let ls_on rise for 0.5 ns while hs_on was still held high, so MN turned on as MP did and 57 pC flowed through both (13.8% of C x VH). The floor delay and the release timer reset a few gate delays after hs_on rises, and a trigger that ended inside that window released ls_on. ls_on is now gated by hs_on's inverse directly, and the cut-short pulses of the stress bench show no overlap (cut_shoot_pct 2e-6 at tt).

## Power-down current over the limit
The first standby runs drew 2.92 uA at tt and 3.34 uA at ff_hot against 500 nA. The operating point showed 2.65 uA of gate-induced drain leakage in MP (600 um), whose gate sits at vh while its drain is held at 0 V, and the same leakage in the floating rail's sink. Two attempts followed.

1. Narrowing MP (output pair alone, ideal gate drive, `signoff sim` at ff_hot): 600 um leaked 2.88 uA with a 2.3 ns rise, 150 um leaked 1.29 uA with 8.1 ns, 60 um leaked 385 nA but rose in 26.8 ns. No width meets both rows.
2. A cascode PMOS between MP and the output, with its gate at vfl (both 900 um). With the cascode gate at vh less 4.7 V the pair leaked 4.9 nA at ff_hot and rose in 2.7 ns. Powered down, though, the source follower and the reference string held vfl within 2 to 3 V of vh, where the cascode and the sink leak again (529 nA in all at ff_hot). The follower's drain and the reference string now hang from a switch that opens in power-down, and the switch's gate load is gated by vfl so that it closes fully. vfl then settles against the power-down clamp, and the standby bench gives 216 nA at ff_hot and 73 nA at tt.

## Wake-up from a collapsed floating rail
In the wake bench at tt, with vfl starting at vh, the output rose to 2.6 V for about 200 ns before the first trigger after ready, with MN on at the same time. With vfl at vh the floating shifter's latch has no supply, and both of its sides rest a threshold below vh. As the rail woke up, the first predriver stage read `a` as low and pulled pg down. hs_off is now also held high while rail_on is high and ready is still low, which pulls the latch into its off state as soon as vfl has fallen far enough. The wake bench now reads 1.2 mV before the first good pulse at tt, from both starting levels.

## Spike on an inner node with a long time step
With its maximum time step raised to 10 ns to save time, the collapse bench reported 13.0 V drain-source on an inner node of a NAND gate in nonoverlap, which is not physical for a gate on v5. The bench is back at a 1 ns step, where the same node stays within the rail (10.07 V is the largest drain-source voltage, on the switch's pull-down).

## An unexplained operating point at ff_hot
One standby run at ff_hot settled in a state with MP and MN both on (109 mA from vh). The netlist then had the rail's gate capacitor as a single 1600 um device, which ngspice without the sign-off command's start-up file refuses as having no model bin. The capacitor is now two devices of 800 um, and the state has not been seen again in any later run, but the cause was not found.

## Shifter latch resting in its on state
The standby bench of the first clean-clone CI run settled at ff_hot with `a` a threshold below vh, b at vh, pg at vfl and MP on against MN: 63 mA from vh. With hs_on low nothing pulled `a` up past its diode load's level, and the first predriver stage, whose threshold sits near vh, read that level as low, so the state held itself. Long PMOS pull-ups gated by vfl now take `a` and b to vh whenever neither pull-down is on. Started from that state by initial conditions, the standby bench at ff_hot now returns to the off state with 10 uV on the output. The 109 mA state above may have had the same cause, which was not confirmed.

## Supply switch gate floating with vfl near vh
With vfl pulled toward vh in the collapse bench, the supply switch's gate load (gated by vfl) and its clamp were both off, and the gate leaked down until the switch saw 7.04 V from source to gate at ff_hot and 6.24 V at ss_hot. A long diode-connected PMOS from vh now holds the gate within a threshold of vh in that state (collapse bench: 5.20 V worst device at ff_hot, on another block, and 4.68 V at ss_hot).

## Coupling into the hs_off hold
The first version of the wake-up hold fed off_end into the upper device of a NAND stack. At wake-up the stack's middle node rose 4 V in 0.15 ns and kicked off_end 0.3 V above v5, which put 5.43 V across a PMOS of the pulse delay at ff_hot. off_end now drives the lower device.

## Output pulse at power-up with vdd last
With en and trig low at tt, and vdd5, then vh, then vdd each ramped from zero over 10 us, the output rose to 8.36 V for about 7 ns at 24.9 us (powerup bench, order 3, 1 ns step ceiling). With vdd absent, both pull-downs of each input shifter were off, and each symmetric latch stayed balanced near half of v5 as v5 came up. The control logic read the en shifter's mid level as high and raised ready, and when vdd reached 0.88 V the trig shifter resolved through a rising edge that the armed nonoverlap block took as a trigger. How far the latches stayed balanced depended on the simulator's time step (a 2 ns ceiling missed the pulse and a 5 ns one gave 10 V), because only numerical noise broke the tie. Each input shifter now has a one-sided pull-down on x, gated by xb, and a pull-up on x half as strong as the one on xb, so that the latch comes up with its output low whenever vdd is absent. All six orders at tt then read at most 19 mV on the output (powerup bench, `signoff sim`, 5 ns ceiling).

## MP conducting after power-up with vh first
With the input shifters mended, the orders with vh first drew 119 uA from vh at ff_hot 6 to 10 us after the last supply came up, and 1.5 mA at 50 us (powerup bench, orders 1 and 2). vh rose with vfl carried up beside it by the rail's reservoir, so the floating shifter's latch had no supply, and `a`, which carries the first predriver stage, lagged `b` and settled a threshold below vh. The sink follower's gate-induced drain leakage then pulled vfl down at about 20 mV/us, and while vh less vfl passed 0.7 to 1 V the predriver read `a` as low and pulled pg down to vfl, so MP conducted against MN. Attempts, each a powerup run at ff_hot with vh first:

1. XMXA twice as wide as XMXB, so that the latch would favour `a` high: no change (119 uA), because the state is set by the lag during the ramp and not by the latch's strength.
2. A 20 fF MIM from `b` to vss, so that `b` lags instead: 4.1 uA, but the floating_keep bench at tt then read pg 0.92 V below vh while vfl fell back from vh, because the capacitor held `b` while the gate of XMCA pulled `a` down.
3. A 14 fF MIM from `b` to vss and a 20 fF MIM from `a` to vh (kept): 4.1 uA at ff_hot with vh first, and floating_keep reads 0.055 V at ff_hot. The few microamperes that remain are the sink's leakage drawing vfl down from vh through the reservoir. They fade as vfl settles, from 5.9 uA 6 to 10 us after the last supply to 0.87 uA at 370 us (the powerup deck at ff_hot with vh last, run by hand to 400 us), while pg stays within 0.4 V of vh.

## Device-limit overshoot from trapezoidal integration
The stress bench at ff_hot reported 5.31 V gate-source on the PMOS of the inverter that follows the wake timer, 0.18 V below ground on its gate as en fell. The node rang with a period of about 0.3 ns, alternating in sign, which is the trapezoidal rule's numerical ringing on the Schmitt trigger's regenerative edge. The same deck with gear integration reads -7 mV on that node. Every simulation of the configuration now uses gear integration.

## wake_b kicked above v5
With gear integration the stress bench at ff_hot then reported 5.22 V on a PMOS of the NAND that drives wake_b in nonoverlap, as the output rose. Each rising edge of off_open charges the NAND stack below it, and the gate charge of its upper device, driven by wake_b, kicked wake_b 0.3 V above v5. wake_b is static once the macro is awake, so it now carries a 20 fF gate capacitor. The largest gate-source voltage in the stress bench at ff_hot is then 5.13 V.

## Logic rail sagging in a burst at ss_cold, on its old load
v5 fell to 3.67 V at ss_cold under the logic_rail bench's burst load (eight 2 pC pulses 67 ns apart), below the 3.8 V floor that holds at ss_hot. A diode twice as wide gave 3.71 V and raised the light-load level at ff_hot to 5.19 V, too close to its 5.2 V ceiling. The dip is set by the decoupling, not the diode, so a second 60 pF gate capacitor and eight more MIM units (21.6 pF in all) were added: 3.85 V at ss_cold, 3.99 V at ss_hot and 5.15 V light-load at ff_hot.

## Floating path bench stalling with gear integration
With gear integration the floating_path bench stopped at tt with "timestep too small" at 63.0 ns, where ng's rising edge ended, on a node of the predriver replica that only serves the threshold sweep after the transient. Moving the edge 0.3 ns cured it on the schematic, but the first clean-clone CI run with the drawn core stalled again at 63.3 ns. The replica's sources now stay at 0 V through the transient and are raised for the sweep, and the bench runs at every corner on the schematic and on the extracted core.

## Wake-up from a collapsed rail with the latch in its worst state
The first clean-clone CI run with the drawn core read 0.81 V on the output at tt before the first good pulse of the wake bench (row wake_glitch), with vfl starting at vh. The bench set only vfl, so the shifter's latch started wherever the operating point put it, which on the extracted core was a balanced state with `a` and `b` 0.4 V below vh. Started with `a` a volt below vh and `b` at vh, the schematic failed as well (0.86 V at tt), and so did the schematic before the power-up capacitors were added (0.83 V at tt). The hold of hs_off cannot reset the latch while vfl is near vh, because XMCB keeps `b` a threshold above vfl, and the predriver starts to read `a` as low once vfl has fallen about 1 V. A long NMOS from `b` to vss, gated by hs_off, now pulls `b` down whatever vfl does, and the wake bench starts the latch in that worst state. early_max_v is then at most 2.1 mV on the extracted core at every corner (wake bench, `signoff sim`).

## x kicked below ground in the input shifter
After the power-up preset, the collapse bench at ff_hot reported 5.26 V gate-source on XMP1 of the enable shifter as en rose. inb fell fast through XMN2's gate-drain capacitance and kicked x 0.11 V below ground. XMNP is now 4 um and x carries a 25 fF gate capacitor, which gives 5.19 V (collapse bench, schematic, ff_hot).

## xb kicked below ground in the input shifter
The stress bench at ff_cold reported 5.28 V gate-source on XMP2 of the trigger shifter as a 3 ns trigger fell. XMN1 turned off while `in` was still falling and before x had fallen far enough to turn XMP1 on, so the rest of the input's swing reached xb through XMN1's gate-drain capacitance: 0.25 V below ground at ff_cold and 0.35 V at ss_cold (input_shifter bench). Slowing XMN1's gate alone removed the kick, and slowing the input inverter alone made it 0.35 V at ff_cold. A 25 fF gate capacitor on xb only brought it to 0.18 V and added 0.1 to 0.2 ns to both edges. A 2 um one-sided pull-down on xb, gated by x, now holds xb until x has fallen: at most 0.07 V below ground at every corner, with 0.02 ns more on the falling edge and the rising edge within 0.01 ns. x lags xb at power-up, so the pull-down stays off there, and the preset still brings the latch up with out low at every corner, with v5 ramped over 0.1 to 10 us and vdd absent. The stress bench at ff_cold then reads 5.24 V, on a NAND of nonoverlap whose input armed dips 0.19 V below ground as armed_b falls.

## Timer outputs kicked past the rails by the gate they drive
The pulse bench at ff_cold reported 5.26 V on XPO of the release timer as the trigger rose, and the collapse bench 5.26 V at the same edge. As idle fell, ls_on_b of the OAI21 that the timer drives rose 5 V in 0.3 ns and its NMOS stack followed to 3.8 V. The gate charge of the stack's input devices then kicked released 0.19 V and floor 0.15 V above v5 against their 2 um pull-ups. On the opposite edge, as floor rose, released went 0.27 V below ground, and hold_expired went 0.21 V below ground in the OAI31 that it drives. A 20 fF gate capacitor on the timer's output brought released to 0.13 V above v5, and a 3.2 um square MIM to 0.16 V. The output inverters of logic_delay_timeout and logic_delay_floor are now twice as wide (4 um and 2 um): released stays within 0.10 V above v5 and 0.15 V below ground, hold_expired within 0.11 V below ground (stress deck, ff_cold). The timeouts grow by 0.1 to 0.3 ns and the ls_on floor by 0.03 to 0.04 ns (nonoverlap bench). The pulse bench at ff_cold then reads 5.22 V, on the OAI21's input idle, which its inverter lifts 0.15 V above v5 as idle_b rises, and the collapse bench 5.20 V, on wake_b.

## Floating rail sink current
The follower's sink carries 0.12 mA (ss_hot) to 0.28 mA at 0.2 V of error against the 1 mA in the plan (floating_rail bench, slow ramp, in the CI run that the README names). The 5 V PMOS gains only 120 to 140 mV a decade below threshold, so 1 mA at 0.2 V needs 22 to 35 uA of quiescent current, against a rail budget of 15 uA. The burst itself stays inside its window (vh less vfl at least 4.33 V against 4.0 V, stress and burst benches), so the plan's number is kept as an open row. Three attempts were run on scratch copies with the floating_rail bench (`signoff sim`, schematic):

1. XDP at half its width (15 um), which raises the followers' current: 0.13 mA at ss_hot and 0.23 mA at tt, for 4 uA more quiescent current at tt (bench iq 33.3 against 29.2 uA).
2. An adaptive sink beside XMPF: a 30 um copy of the sink PMOS feeds an NMOS diode (2/1) degenerated by a res_high_po, whose gate drives a 40/1 NMOS from vfl to vss. With 800 um of resistor it gave 1.44 mA at ss_hot, but the rail woke from vh in 1.09 us against 0.8 us (row rail_wake), because the extra sink fights the source follower at wake-up.
3. The same with a 50/1 NMOS and 500 um of resistor, with the bench's ramp raised to 5 mA: 1.24 mA at ss_hot and 2.0 to 4.2 mA at the other corners, and the rail woke within 0.58 us. It costs 12.9 uA of quiescent current at tt (bench iq 42.1 against 29.2 uA) and nearly doubles the rail's current when powered down with vfl at vh (3.70 against 1.92 uA at tt).

The third attempt meets the plan's number, but it spends 45% more idle current on a margin that no binding row needs, since the burst rows already hold with 0.33 V to spare. It was not taken, and the row stayed open with the figure of the circuit as built.

The sink now has a class-AB excess path, and rail_sink is met. A sense PMOS (XSP, a fifteenth of the sink) copies the sink's current into a node that a 230 kOhm res_high_po takes to ground, and an NMOS diode on that node is mirrored 300 times into a 150/0.5 NMOS from vfl to vss. At rest the resistor takes all of the sense's 1.2 uA and the excess sink carries 10 to 490 nA. Once vfl rises, only the current above the resistor's share is mirrored, so the sink carries 4.3 to 9.5 mA at 0.2 V of error, and the macro's idle current at tt fell from 28.7 to 26.4 uA because the sink's gate now also sits 40 mV higher (floating_rail and idle benches, schematic). Two sizings came first. A 30 um sense with 460 kOhm and a 100/0.5 sink gave 1.64 mA at tt but 0.19 mA at ss_hot. A 60 um sense with 230 kOhm and a 200/0.5 sink gave 2.1 mA at ss_hot in a DC sweep but still 0.19 mA in the bench, because its mirror node took about 0.4 us to charge to the sink's threshold while the ramp ran. A smaller mirror (0.5/0.5 into 150/0.5) is fast enough. The bench's linear ramp to 2 mA was too slow for the new sink, whose measure then found nothing, so the ramp now doubles every 2 us from 1 mA.


## Model deck crawling at ff, 35 C
The model bench's low predriver deck never finished at ff_cold and ff_hot when stepped to 35 C. ngspice's time step shrank to about 1e-15 s as ng rose and MN began to discharge the output, with gear integration and no step ceiling, and the deck ran at 0 C and 40 C. Starting the deck with MN off, so that the output's initial level no longer fought MN, moved the stall from 0.44 ns to 11.4 ns but did not cure it. A 20 ps ceiling on the transient lets it finish in half a second at each of those temperatures. Every model deck now carries that ceiling.

## Mismatch samples that would all be one sample
A probe deck run while the model bench was written gave the same delay for seeds 7 and 8 when each seed was set by an `.option seed=N` after the corner's header. ngspice warns about the second seed option and keeps the first. The bench therefore writes a copy of the header for each sample, with the mismatch switch and the seed set in place.

## Planted fault caught only by a voided run
The second circuit fault was first the rising dead time's resistor drawn ten times too long, aimed at row dead_time. The faults check passed it, but only because the nonoverlap bench's later measures (the cut and timeout cases) found nothing with a 26 ns dead time, which voided the whole run. The row's own figure was never read. The fault is now MN drawn a tenth as wide, aimed at row fall, which reads 18.3 to 28.7 ns against 10 ns over the five corners (faults check of the CI run that the README names).


## Load-step overshoot measured against the settled change
The new sink closes a loop, so a bench steps 1 mA into vfl and back. Its first overshoot figure was the rail's excursion past its settled level divided by the settled change, and it read 134 to 161% at every corner (floating_rail_step bench, schematic). The reservoir alone carries the step for the 50 ns that the excess sink takes to turn on, so vh less vfl dips 234 to 354 mV while it settles only 90 to 150 mV lower. That ratio grows with the loop's gain and says nothing about its damping. Four attempts to shrink it by holding the sense's gate on a stiffer reference all broke the wake-up: a reference held by a 1 pF capacitor behind 220 um of resistor gave 5.8% but woke the rail from vh in 2.25 us at tt, and 0.5 pF behind 2 MOhm gave 9.4% with 1.21 us; a sink and string six times narrower gave 64% and 0.88 us from low; the sink's gate behind 0.9 MOhm gave 98% and 0.98 us; a replica reference raised the rail to 5.37 V. Each needed a reference stiff enough for the step that still moved 5 V at wake-up on a few microamperes. The waveform at tt showed no ringing at all (the rail recovers monotonically after its first dip of 267 mV), so the row now reads what it is for: how far the loop's recovery carries the rail past its settled level, as a share of the first excursion. That is 0 to 0.12% at every corner, and the dip is printed beside it.

## Capacitance bench with the followers on
The reservoir bench held irail at 0 V to turn the followers off. With the excess sink that turns the sense and the excess sink fully on, and the bench read 1,673 pF at ff_cold. It now powers the block down with irail tied to vfl.

## Slow wake-up from low with the larger reservoir
With the reservoir at 36 tiles (199 pF at ss_hot), rail_wake_low read 0.95 us at ss_hot against 0.8 us. The source follower and its reference diode went from 8/1 and 32/1 to 12/1 and 48/1, which gives 0.65 us (floating_rail bench, schematic, `signoff sim`).

## Output stage LVS with the end gates unconnected
The first extraction of the drawn output stage had two nets more than the schematic: one MP gate was off pg and one MC gate off vfl. The end strips have a gate on one side only, and their gate contact, centred between the gates that it joins, sat on that gate instead of under the pg or vfl riser. The contact is now centred on the strip.

## Output stage via1 arrays on two grids
KLayout's deck reported 212 via1 spacing faults where the vh and vss plates met the strips' straps, while Magic passed. Both had via1 arrays over the rings' lower sides, on different grids. Each strap now starts at its plate's top edge.

## Shoot-through probes lost with the drawn output stage
The pulse and stress benches read MP's and MN's drain currents by device name, which an extraction renumbers, so once the output stage was drawn (and its schematic split into 45 stacks) every pulse row was voided. The currents now come from the strap resistors on the output stage's vh and vss. Those straps also carry the junction charge of `out`, and the smaller of the two strap currents integrated over a pulse read 1.35% of C x VH at tt against 4e-6% from the device currents (pulse bench, schematic). Each strap current now counts only while its device's gate is 0.3 V or more into its swing, and the figure reads 0 at tt and ff_hot, where the device currents give 4e-6% and 1.4e-4%.

## Planted MN fault that no longer reached the simulation
The fault that narrows MN changed the schematic only. With the output stage drawn, the pulser simulates its extraction, and the patched run still read a fall of 2.51 ns at tt. The slip is now made in the drawing and the schematic together (MN's fingers 2 um tall for 20 um, which still passes LVS), and the fall reads 18.4 ns at ff_cold and 22.7 ns at tt (pulse bench on a patched copy, extracted output stage).

## Logic rail under the macro's own load
The whole macro draws 4.1 to 6.3 uA from vdd5 while enabled and at rest, and each pulse takes 11 to 14 pC from v5 at 3.8 V and 15 to 18 pC at 4.5 V (idle bench and a four-pulse probe of the pulser with v5 held stiff, schematic). A 15 MHz burst therefore draws about 250 uA, and the lone diode let v5 settle at 3.55 V at ss_cold, where its drop would have had to stay between 0.3 V (ff_hot at rest) and 0.7 V over four decades of current. The rail now keeps the diode for power-down and adds a 400 um follower (XMF) whose gate g is fed from vh through a PMOS mirror while rail_on is high and set by a stack of four diodes. At ss that gate sits above vdd5, so the follower nearly drops out and v5 rides close to vdd5. Three attempts came first (logic_rail bench, and the whole macro on a scratch copy, schematic unless named):

1. The mirror referenced to the bleed stack's last diode pair, 2:1 into a stack of 0.42/2 diodes: 4.35 V at ss_hot through the burst, but 30.9 uA of idle current at tt against the 30.7 uA that this block was allowed. Half the reference and a longer stack gave 30.3 uA and 4.08 V.
2. On the extracted rail, which the block's bench starts from power-down, the burst floor was 3.51 V at ss_cold and 3.58 V at ss_hot, and the enabled level equalled the diode's (3.75 V at ss_cold, 24 nA from vh). The bleed's current falls steeply with v5, so a reference taken from it starved itself and the rail had two stable states. The whole macro's operating point had found the high one. The reference is now its own stack from vdd5, switched by rail_on.
3. With a 2:1 mirror the gate current was about 38 nA at ss_hot, g had not settled 26 us after enable, and the burst floor was 3.67 V. A 1:2 mirror and 1.8 um stack diodes gave 4.00 V at ss_hot and 5.09 V at ff_cold, enabled.

A measure of the bench that waited for v5 to move 50 mV found nothing at the corners where it does not move, which voided the run, and was removed.

## Logic rail slow to wake up (closed by the regulated rail)
The follower's gate g is charged by about 0.3 uA at ss_cold, so it reaches its level about 8 us after rail_on (4 us at tt). Until then v5 rests on the diode, and in the wake bench, which triggers every 100 ns from the moment en rises, v5 falls to 3.55 V at ss_cold and 3.63 V at ss_hot (whole macro with the logic rail and the output stage extracted). Every pulse still meets the delay row and full swing. One attempt is recorded. A 1:16 mirror with stack diodes of 5.6/1.8 settled g within 0.5 us at every corner and kept the rail's levels (logic_rail bench, schematic: 5.05 V enabled at ff_cold, 4.02 V burst floor at ss_hot), after two stack sizes that missed one end (3.36/1.8 gave 5.28 V at ff_cold, 6.72/1.8 a floor of 3.96 V at ss_hot, and a first try scaled the stack the wrong way, so that g ran up to 8.9 V). But in the clean-clone CI run the stress bench then read 5.4985 V gate-source at ff_cold, on the wake timer's inverter, 53 ns after en rose. With rail_on low, the reference switch XRS at the bottom of the reference stack lets the mirror's gate rg float up to 2.0 V against its 1.30 V level, so at wake-up XMH pulls a surge through the mirror, which at 1:16 drove g to 6.49 V and v5 up to vdd5 (5.50 V). The bench that starts the rail from a long power-down never showed it, because there rg had settled elsewhere. The rail is back at the 1:2 mirror, where the same bench reads 5.28 V on another device. A fix needs rg held at or below its level in power-down, by a switch above XR5 instead of below it or a pull-down gated by the floating node, before the mirror is made faster. The regulated rail closes it: its gate is driven by a follower and nothing in its reference floats, and pulses from ready keep v5 at or above 4.22 V (wake bench, ss_hot, clean-clone CI run of commit 2301b39).

## Model deck with the high-side latch balanced
With the new logic rail the model bench failed at ss_cold and ff_cold: the nonoverlap deck read a rising dead time of -8.0 ns when vdd5 was stepped to 5.0 V at ss_cold (v5 4.90 V), and -8.2 ns with vh stepped at ff_cold. The operating point left nonoverlap's high-side latch balanced at 2.34 V with ready low, and it resolved high at 1.5 ns, before the trigger. The latch clears itself only through its 27 ns timeout. No power-up reaches that state (the powerup bench ramps the supplies and keeps the output below 21 mV), so the deck now starts with hs_on at 0 V, and the model agrees with the transistors within 0.035 ns at both corners.

## Floating rail drawing: an open gate, implant gaps and short resistors
Three faults of the first drawing, each found by `signoff extract` or the DRC check:

1. XSP's gates formed a net of their own. The poly and met1 from its gate bar to the contact beside it started 0.15 um past the bar's end. The extension now starts at the middle strip.
2. KLayout's deck reported nsdm and psdm spacing faults (one and three) that Magic passed: same-type diffusions 0.5 to 0.6 um apart carried their own implants, which left 0.25 to 0.35 um between them against 0.38 um. One implant now covers each pair.
3. Magic extracted the serpentines 3% short (971.3, 52.8 and 242.1 um for 1000, 55 and 250 um), because it counts about 0.13 um for each bend against the centreline. XRG has 44 segments now, and the schematic gives the lengths that LVS reports.

## Logic rail at the crossings (closed by the regulated rail)
`make crossings` on commit 052f79f found two misses of the redesigned logic rail, at the crossings that pair its process with the other end of vdd5 (logic_rail bench, schematic). At ss_cold_high (vdd5 at 5.5 V) the enabled v5 is 5.228 V against 5.2 V, and the pulse bench reads 5.478 V gate-source against 5.5 V. At ff_hot_low (vdd5 at 4.5 V) v5 falls to 3.799 V through the burst against 3.8 V. The follower's gate is set by a stack of diodes, which sits higher at the slow corners, so v5 rides close to vdd5 there whatever vdd5 is, and at the fast corner with a low vdd5 the follower drops out. Lowering the gate helps the first case and hurts the second. No attempt has been made yet. The gate needs a level that holds v5 near 4.9 V whatever the process, for example a stack referenced to a replica of the follower itself, and both cases stay in `signoff/pending`. The regulated rail closes both: on commit 2301b39 v5 reads 4.79 V at ss_cold_high and 4.06 V through the burst at ff_hot_low, and the pulse bench 4.96 V gate-source at ss_cold_high (`make crossings` commands, schematic).

## Regulated logic rail: reference string drawn upside down
The first netlist of the ground-referenced string connected each PMOS diode with its source and well on the lower node. The drain junction then conducted into the well, the string drew 6 uA from vh at ff_cold and v5 rose to vdd5 (logic_rail bench). A PMOS diode in a string that is fed from above has its source and well on the upper node, as in the floating rail's string.

## Regulated logic rail: the bias output doubled near vh
The string's 1 uA is mirrored from a 0.2 uA branch of bias. With the mirror's diode on that branch's drain, the drain sat near vh less 1.3 V and the branch carried 0.45 uA at tt against 0.20 uA with its drain at 4 V (a probe of bias alone). The string then sat near 5.8 V. A cascode gated by rail_on now holds the drain near 4 V and opens the branch in power-down.

## Regulated logic rail: the string's level and spread
Two strings were compared on a copy of bias's current at tt, ss and ff, 0 and 70 C: the floating rail's own devices at 4 uA spread 4.60 to 4.91 V, and long PMOS diodes spread less than short ones. At 0.8 uA, two 1/16 PMOS diodes on a 1/4 NMOS diode gave 4.70 to 4.96 V, and 1/10 ones (the choice) about 0.3 V lower (probe decks of the strings alone). The devices run in strong inversion, so the level moves about 0.1 V for 10% of current, and the string's current must stay a fixed multiple of bias's.

## Regulated logic rail: start-up boosts that overshot
With a class-A gate current of 1 uA the follower's gate needed 1 to 2 us after rail_on at ss, and v5 fell to 3.41 V at ss_hot under pulses from 0.8 us (logic_rail bench with a wake-up burst). Three boosts were tried before the gate buffer:

1. An ideal 4 uA, then 1.5 uA, into g for the first 0.6 us. The string is steep at its working current, so g overshot by 0.9 V and v5 reached 5.37 V at ff_cold and 5.46 V at ss_cold_high.
2. g resting at vdd5 in power-down. The follower then acted as a 400 um diode and v5 rested at 5.23 V at ff_hot.
3. A boost mirror enabled while the string carried less than about 60% of its current, sensed by a copy of its bottom diode. It settled g in time but ran as a relaxation oscillator at ss_cold_high, g swinging between 5.4 and 5.9 V, and at a threshold of 30% it never engaged at ss_hot.

The follower's gate is now driven by a second NMOS follower (XBF) from vh, whose gate gs is the top of the string, so g moves as fast as the small string nodes charge and has a low impedance in a burst. A second replica in the string cancels XBF's threshold.

## Regulated logic rail: gates left to leakage in power-down
A PMOS switch from v5, gated by rail_on, first held gs in power-down. Enabled, gs sits two gate drops above v5 and the switch conducted, so v5 settled at 3.68 V at tt. With gs left to itself in power-down, the mirror's leakage lifted it and XBF fed v5 up to 5.70 V at ff_cold. Both gates are now pulled to vss by NMOS switches while rail_on is low, and XBF lifts g within about 0.3 us of the string's current starting.

## Regulated logic rail: half the mirror current, slow wake-up
A 0.1 uA bias branch with a 1:8 mirror would have saved 0.7 uA of idle current, but the mirror's eight long gates then charged so slowly that v5 fell to 3.35 V at ss_hot under pulses from 0.8 us. The rail keeps 0.2 uA and a 1:4 mirror.

## Power-down diode below the wake row at ss
XMD must drop at least 0.6 V at the bleed's current at ff_hot to keep the power-down level at or under 5.0 V with vdd5 at 5.5 V. A diode drops more at ss_cold, so with vdd5 at 4.5 V v5 rests at 3.77 V in power-down (logic_rail bench), and the wake bench's v5_min_v, read from en's rise, read 3.70 V at ss_cold while no pulse ran. The figure is now read from ready's rise, when the first pulse can start.

## Regulated logic rail: charge kicks at wake-up
Two kicks of the wake-up showed in the collapse bench on the whole macro (schematic), neither in the logic_rail bench, whose ibias node carries no wire:

1. The NMOS switch that holds gs at vss in power-down injected its channel charge into gs as it turned off, and gs went 0.55 V below ground at ff_hot, which put 10.55 V across the mirror's XPH2. The gate switches are now 0.5 um long and rail_off's pull-down 4 um long, and gs stays above -0.2 V.
2. With the cascode XCS gated by rail_on, ibias rested at ground in power-down. At wake-up XCS shared h's charge with the 10 fF of the ibias wire, h fell 1.2 V at once, and the mirror's surge drove gs to 8.2 V and v5 up to vdd5 (5.50 V) at ff_cold, with 6.15 V across the string's switch. The wake bench's short power-down case did not show it, because no row there reads device limits. XCS's gate is now on v5, so ibias rests near its working level, and the same wake-up reaches 4.71 V on v5 (a probe of the collapse bench at ff_cold, schematic).

## Floating rail at ff_passive_high (open)
The crossings run on commit 2301b39 found vh less vfl at 4.378 V against the 4.4 V floor of rail_static at ff_passive_high (floating_rail bench, schematic), where commit 052f79f read 4.416 V. bias draws its reference from v5, and the regulated logic rail holds v5 at 4.68 V there instead of 5.09 V, so bias's current, and with it the floating rail's string current, is lower. No attempt has been made yet. A reference current in bias that follows v5 less, or a string trimmed about 30 mV up at that end, would be the first things to try. The item stays in `signoff/pending`.

## Whole macro: the first LVS of the top
The first LVS of the assembled macro split v5 in two and `a` in two, and one PMOS merged with another. A v5 tap on nonoverlap had landed on met1 of `armed_b`, because nonoverlap's own v5 runs on met1 under its vss met2 strap at the left edge, and the via stack onto the high predriver's input pad touched met2 of the first stage. The tap now lands on the lower row's v5 rail where no met2 runs, and `a` reaches its pad on met1 from outside the block. Every landing was then checked against the blocks' own nets before LVS, and LVS matched.

## Whole macro: met3 islands and a well spacing against DRC
DRC of the first top found 99 met3 areas under 0.24 um2, the via3 pads of stacks that pass met3 without a wire, and an nwell.7 error where bias's deep n-well came within 4.0 um of the input shifters' v5 well. Stacks now carry a 0.5 um met3 island, the input shifters moved 1.1 um left, and control's v5 tap, 0.675 um below trig5's wire, gets a low island and trig5 a 0.3 um wire.

## Whole macro: package inductance over the drain-source limit
The package bench with 1 nH on vh, vss and out and 0.5 nH in series with each 100 nF capacitor put 11.12 V across a device at tt, and 0.3 nH with 0.1 nH in series 10.71 V at ff_cold. The macro has no vh to vss decoupling of its own, so the inductance rings against the die. The datasheet now asks for 0.1 nH on those pins, under which every pulse row holds at the five corners (`make package`).

## Blocks drawn by the helpers
- aoi21 and aoi22: li bars placed from the met1 top of the strips rather than their li top left 0.125 um of li space (li.3 in both decks). The bars moved 0.45 um out.
- Gate outputs: a via1 on a 0.3 um met1 bar had 0.075 um of enclosure across the bar (via.5a). Every output now has a 0.26 x 0.37 um met1 pad.
- nonoverlap and control: every channel track got a label, internal nets included, from a slip in the label loop. Only the ports are labelled now.
- bias, first LVS: 19 nets against 11. The met1 stubs from the strips started above the strips' own met1 and touched nothing; they now start 0.3 um lower.

## Benches stepped finer than their edges
With the whole macro extracted the pulse bench took 94 s at tt against 60 s with six blocks extracted (`signoff sim` at tt on the working trees of commits 6de08b6 and 958fa25), and CI's pulser configuration was the long pole. Its time step was capped at 10 ps. A 20 ps cap moves delay, width and the device figures by under 5 ps and 2 mV at tt (43 s), the collapse bench gives the same figures with a 5 ns cap as with 1 ns (58 s against 242 s), power-up with 20 ns as with 5 ns, and the wake bench with 2 ns as with 0.5 ns. The stress bench keeps 0.2 ns, because 0.4 ns read its glitch 14% low (0.085 V against 0.099 V at tt). All of these are `signoff sim` runs at tt (power-up at ss_cold) on the whole extracted macro, on the working tree of commit 6de08b6 against a clone of it with the old steps.

## A planted fault that stopped building
The first clean-clone CI run of the whole macro (commit 9716014) failed the high predriver's faults check. Its patch deletes the deep n-well with `layout.layer(*DNWELL)`, and `layout/core.py` had just switched to importing its shapes by name, without DNWELL, so the patched copy no longer built, which signoff counts as no catch. The patch now names the layer by number (64, 18), and the configuration passes its fault check again (`signoff run signoff/high_predriver.toml`, then the clean-clone CI run of 936b8ff).

## Shoot-through on a trigger just long enough to pass
Single triggers swept across the shortest width that passes made MP and MN conduct together on the whole extracted macro. At tt the shortest passing trigger, 2.05 ns, read 18.6% of C x VH and 2.10 to 2.25 ns read 11.8 to 16.7%, with out still rising past 9 V (short_trigger deck in 0.05 ns steps from 1.8 ns, `signoff sim` at tt on the layout of commit e20878f). The stress bench had missed it, because its 1.5 ns trigger is filtered at every corner and its cut-short pulses of 3 to 7.5 ns are past the race. When the trigger ended between the rise of `dead` and the rise of hs_on, keep held hs_on up while `idle` was already high again, and the floor and the release timer were still high from before the trigger, so ls_on rose under a turn-on that had begun.

1. A turn-on mark, set by `dead` and held while hs_on was high, gated `idle` and reset the floor and the timer. The sweep in 0.05 ns steps then read 0 at all five corners, but steps of 5 ps across the shortest passing trigger, with the time step capped at 0.05 ns, read 20.3% at 2.14 ns (tt) and 22 to 69% at 2.055 to 2.08 ns (ff_hot) (`signoff sim` on the whole extracted macro, working tree of that attempt). There hs_on was only a runt of 1.4 V, too low for the latch, the mark or hs_off, yet it pulled `a` 2.6 V down through the floating shifter's latch. MP then stayed on with nothing to restore it, the floor counted a pg_back that had not yet fallen, and the release timer let MN on 27 ns later under MP.
2. `quiet`, which rises once both the trigger and hs_on are down, now starts hs_off and the release timer, and the floor counts pg_back only from the end of hs_off. Every trigger therefore ends with a restore of the floating shifter, runts included, and any trigger resets the floor and the timer long before the dead time ends. The 0.05 ns sweep and 5 ps sweeps across the shortest passing trigger at each corner (tt, ss_cold, ss_hot, ff_cold and ff_hot) read 0, and a trigger at the edge gives a partial pulse of 3 to 5 V or a full one (`signoff sim` runs of the short_trigger bench on the working tree that became commit d56544a, and row short_shoot in the clean-clone CI run of f2a17ef). hs_off now starts after hs_on has fallen rather than on its inverse, 0.44 ns later at tt (nonoverlap bench on the extracted block, 0.54 against 0.11 ns), which widens the output by 0.41 ns (35.55 against 35.15 ns, pulse bench at tt, both `signoff sim` on that working tree and on commit e20878f).

## Trigger sweep that did not bracket at ff_cold
The short_trigger sweep first ran from 1.8 ns, and at ff_cold its first trigger, 1.8 ns, already passed, so the bench printed no figure (`signoff sim` at ff_cold on the working tree that became commit d56544a). A sweep from 1.2 ns there showed why: 1.8 ns gave a partial pulse of 3.0 V and 1.85 ns a full one, so a trigger at the edge can go either way with the state that earlier pulses leave. The sweep now starts at 1.6 ns and ends at 2.8 ns, which brackets the shortest passing trigger at every corner (1.80 to 2.40 ns in the clean-clone CI run of f2a17ef).

## Enclosures that the sign-off decks do not report
A KLayout run of the two rules on the GDS of 0efcc6c, outside signoff, found hvi 0.125 um past the vss taps of the floating shifter and the low predriver, where diff/tap.22 wants 0.18 um, and psdm 0.1 um past the high predriver's PMOS row, where psd.5a wants 0.125 um (four and one misses in the macro). signoff's Magic and KLayout decks pass both rules. hvi had been drawn to each block's outline, which ends at a tap's 0.125 um implant, and the psdm edge was set from the deep n-well. `thick_oxide` now takes hvi 0.18 um past the outermost diffusion and taps and the floating shifter uses it, the psdm ends 0.125 um past the row, and `make implants` checks both rules and their mirrors in CI (none found in the clean-clone CI run of ef416ee).
