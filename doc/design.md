# shrill-pulser design

The macro turns a 1.8 V trigger into a 0-to-VH pulse on a capacitive transducer. The output pair is a pfet_g5v0d10v5 (MP, 900 um, source at vh) with a cascode PMOS of the same size below it, and an nfet_g5v0d10v5 (MN, 240 um, source at vss). MN's gate swings between 0 and v5. MP's gate swings between vh and a floating rail vfl about 4.7 V below vh, so MP gets full drive while no gate oxide sees more than 5.5 V. The cascode's gate sits at vfl, so while the output is held low the node between the two PMOS settles near vfl and neither device sees more than about 5.3 V between gate and drain. A lone MP would see the full 10 V there, and its gate-induced drain leakage (2.9 uA at ff_hot for 600 um) would be six times the power-down budget. The cascode is not free. Its gate drive is MP's less MP's own drop and its body effect, so both devices are 900 um (three times the gate area of a lone 600 um MP) for a rise of 2.7 ns at ss_hot. It also returns 6 to 8 pC into vfl on every output edge, up on the rise and down on the fall, which cancels over a pulse. Every device that sees more than 1.98 V is a g5v0d10v5 device; only the input inverters of the two input shifters use 1.8 V devices.

## Blocks

| Block | Supply | What it does |
|---|---|---|
| logic_rail | vdd5, vh | v5 from vdd5: a diode that holds it in power-down, and a 400 um follower whose gate is set by a replica string on a ground-referenced reference while rail_on is high. 12 tiles of decoupling and a 150 nA bleed |
| input_shifter | vdd, v5 | 1.8 V inverter, then a cross-coupled shifter with 8 um pull-downs against 1 um loads, a power-up preset and a hold on each side against coupling from the input, then buffers. Two copies, for trig and en |
| nonoverlap | v5 | hs_on, hs_off and ls_on from trig5, ready and pg_back, in static CMOS with RC delay cells |
| control | v5 | rail_on, the wake timer and ready |
| bias | v5 | 2 uA set by a res_high_po, mirrored to irail (4 uA), itimer (1 uA) and ilogic (0.2 uA, the logic rail's string), off when rail_on is low |
| floating_rail | vh | vfl from a reference string biased by irail, a push-pull follower with a class-AB excess sink, 36 tiles of reservoir to vh, a six-diode clamp, and a switch that opens the string and the source follower in power-down |
| floating_shifter | vh, vfl | the floating-rail level shifter: hs_on pulls `a` down, hs_off restores it, and two MIM capacitors preset it at power-up |
| high_predriver | vh, vfl, v5 | four tapered inverters from `a` to pg, the keeper on `a`, and the pg_back sense |
| low_predriver | v5 | four tapered inverters from ls_on to ng |
| output_stage | vh, vfl | MP and its cascode as 45 stacked fingers, and MN |

The top, `cells/pulser.spice`, holds the instances only. Its wiring is drawn (below), and the benches of the macro simulate its extraction, which carries the wires' capacitance but not their resistance. The resistance of the output straps is computed by hand below.

## Normal operation

A rising trigger drops ls_on within 0.5 ns, so MN turns off first. After the rising dead time (2.6 ns at tt) hs_on rises and pulls `a` down through a PMOS whose gate is at vfl, so `a` stops about one threshold above vfl wherever vfl sits. The high predriver then pulls pg to vfl and MP turns on. When the trigger falls, hs_on falls and hs_off fires for 3 ns, which pulls the other side of the cross-coupled pair down and restores `a` to vh. pg returns to vh and pg_back rises. ls_on follows once pg_back has been high for a 1 ns floor counted from the end of hs_off, so MN turns on only once MP is off. The output width is therefore the trigger width plus the falling path less the rising path (33.9 ns for a 33 ns trigger at tt).

The floating rail is a reference string from vh (two PMOS diodes, an NMOS diode and a PMOS diode) biased by irail. It drives an NMOS follower that sources into vfl and a 600 um PMOS follower that sinks from it. Every falling pg edge pushes 7 to 9 pC into vfl, which the reservoir (179 to 205 pF over the corners) absorbs with about 50 mV of step. The sink follower alone runs in weak inversion and gains only a decade of current for every 130 mV of error, so it has a class-AB helper. A PMOS a fifteenth of the sink's width (XSP) copies the sink's current into a node that a 230 kOhm res_high_po takes to ground. At rest the resistor takes all of it and the excess sink, a 150 um NMOS mirrored 300 times from a diode on that node, carries a few hundred nanoamperes at most. Once vfl rises, the copy outgrows the resistor and the excess is mirrored, so the sink carries 4.2 to 9.5 mA at 0.2 V of error. The helper closes a local loop. A 1 mA step into vfl dips the rail by 218 to 329 mV for the 50 ns that the excess sink takes to turn on, and the rail then recovers without passing its settled level (floating_rail_step bench, extracted rail).

The logic rail makes v5 for every 5 V block, and every worst gate-source voltage of the macro is a 5 V gate at v5 plus a kick, so v5 must not follow the process. In power-down a small diode-connected NMOS from vdd5 (XMD, 2/4) holds v5 with a 150 nA bleed. It drops at least 0.6 V at ff_hot, so v5 rests at or under 4.8 V with vdd5 at 5.5 V, and at 3.8 V with vdd5 at 4.5 V. While the macro is enabled a 400 um follower (XMF) from vdd5 carries the load. Its gate g sits at a reference plus one replica of its own gate-source voltage, so that its threshold cancels:

| Part | Devices | Role |
|---|---|---|
| reference string | two 1/10 PMOS diodes on a 1/4 NMOS diode, from a switch at its top down to vss | the floating rail's string turned over, about 4.5 V at 1 uA; long PMOS diodes in strong inversion hold it within about 0.3 V over process and temperature |
| replica | 80 um NMOS in its own isolated p-well, fingers of XMF's 10 um | XMF's gate-source voltage at XMF's idle density of 10 nA/um |
| gate buffer | XBF, a 4 um NMOS follower from vh, and its 20 um replica in the string | drives g, so that g charges within a few hundred nanoseconds of wake-up and holds through a burst |
| string current | 1:4 PMOS mirror from vh of a 0.2 uA branch of bias, through a cascode gated by rail_on | about 1 uA, a fixed multiple of bias's resistor-defined current |
| buffer load | 0.42/8 NMOS on the string's bottom diode | about 0.2 uA, XBF's density matched to its replica |

So v5 settles at the string's level, 4.47 to 4.77 V over the five corners and 4.42 to 4.79 V over the crossings (logic_rail bench, CI run of commit 2301b39 and `make crossings` on it), and where vdd5 is at 4.5 V the follower runs in triode and v5 rides about 50 mV under vdd5. The string and the replicas carry only the mirror's current, and nothing else flows through them, so no load moves the reference. In power-down rail_on opens the mirror and the string's top switch, and two NMOS switches pull g and gs to vss, so no node of the reference floats or sits at vh and nothing surges at wake-up (the wake bench's last case, a wake-up after a short power-down). There is no feedback amplifier: XBF and XMF are followers, and the loop that a start-up boost would have closed is not needed (`doc/failures.md`). The decoupling is half of what a diode needed, 12 tiles, because the follower with a stiff gate carries each pulse's charge itself. The rail costs about 1.6 uA from vh at tt while enabled (logic_rail bench, same run).

Three rules keep the pair from conducting together when a pulse is cut short or a trigger is barely long enough to pass. Once hs_on has risen it is held until pg_back has fallen, so a complete turn-on always precedes the turn-off. hs_off fires whenever the trigger and hs_on are both down again (the net `quiet`), so every trigger ends with a restore of the floating shifter, even one that left only a runt on hs_on. A runt too low for the high-side latch can still tip the floating shifter's own latch and turn MP on, which is why the restore must not wait for a full hs_on. Finally, every trigger resets the floor and the release timer within a few gate delays, long before the dead time ends, and the floor starts only when hs_off ends. So MN is released only after the restore and after pg_back has stayed high for the floor, whatever the trigger's width.

For example, at tt a 2.055 ns trigger gives a partial pulse of 3 V, which falls again with no shoot-through (short_trigger bench in 5 ps steps on the whole extracted macro, `signoff sim` on the working tree that became commit d56544a). The datasheet's Timing section gives the sweeps at every corner.

## Power-down and wake-up

en low makes ready fall at once. Any pulse in progress ends with the normal falling sequence, and rail_on falls only after ls_on is back high. With rail_on low, bias stops, irail is zero, and a 1 MOhm res_high_po holds the sink follower's gate at vfl, so that no follower device is over its limit wherever vfl drifts. A PMOS switch opens the supply of the reference string and the source follower, so nothing pulls vfl up and it settles against the six-diode clamp, 5 V or so below vh. That keeps the cascode's and the sink's gates low, where they do not leak. The logic rail's follower is off too, and v5 falls back onto its diode. The keeper holds `a` at vh, so pg stays at vh and MN holds the output low. Two long PMOS loads, gated by vfl, also pull `a` and `b` up whenever nothing pulls them down. Without them the latch could also rest with `a` a threshold below vh, which the first predriver stage reads as low. One operating point at ff_hot settled that way, with MP on against MN and 63 mA from vh. The whole macro then draws 61 nA at tt and 184 nA at ff_hot (clean-clone CI run of commit 2301b39), mostly the logic rail's bleed.

When en rises, bias and the follower start at once and the rail settles within 0.7 us from either end of its power-down range. Until ready rises, hs_off is held high. After a long sleep vfl may have drifted up to vh, and the shifter's latch then rests with both sides a threshold below vh. Without the held hs_off the first predriver stage would read `a` as low once vfl fell, and pg would turn MP on against MN. The hold works through a long NMOS that pulls `b` straight to vss, because the normal reset path keeps `b` a threshold above vfl and cannot act until vfl has fallen a few volts. The wake timer (a res_high_po and itimer into a MOS capacitor, then a Schmitt trigger) raises ready about 1 us after en. A trigger that is already high when ready rises is ignored until it falls.

## Power-up

The supplies may come up in any order while en and trig are low, each over 10 us or longer, and two latches need a defined state before anything drives them. A vh much faster than that, ahead of vdd5, can still pulse out to vh (datasheet, Power-up). Each input shifter has a one-sided NMOS on x, gated by xb, and its pull-up on x is half as strong as the one on xb. With vdd still absent, its latch therefore comes up with the output low as soon as v5 does, which is the state that a low input gives once vdd arrives. Without the preset, en5 and trig5 sat near half of v5, ready rose, and the latches resolved through a full output pulse when vdd came up.

The floating shifter's latch has no supply while vfl rides up beside vh on the reservoir. It carries two small MIM capacitors, 14 fF from `b` to vss and 20 fF from `a` to vh, so that `b` lags while vh rises and `a` comes up at vh. The same pair keeps `a` high when vfl later falls back from vh. Without them `a` came up a threshold below vh, and once the sink's leakage had drawn vfl about 1 V down, the predriver read `a` as low and MP conducted against MN. After power-up the sink keeps drawing vfl down toward the clamp, which takes a few microamperes from vh that fade over a few hundred microseconds (`doc/powerup.md`).

## Layout

Every block is drawn by a klayout.db script in `layout/` (`make gds`): the floating shifter and both predrivers in `layout/core.py`, the 5 V gates in `layout/gates.py`, and the output stage, the floating rail, the logic rail, the input shifter, nonoverlap, control and bias in a file each. The device shapes they share (a MOS with its strips, taps, rings, isolated wells, vias, cut arrays and the capacitor bank) are in `layout/shapes.py`, and each script imports by name what it uses. The floating shifter's set and reset halves are mirror images except for the two preset capacitors, which sit on met3 and capm above the devices. The high predriver's NMOS sit in a p-well at vfl inside a deep n-well tied to vh, and its sense cascode in a second isolated p-well.

The floating rail's reservoir and the logic rail's decoupling are capacitor banks. Each tile (28.6 um square) holds two 14 um gate fingers of a MOS capacitor, a PMOS in the vh well for the reservoir or an NMOS in the substrate for the decoupling, under a cap_mim_m3_1 with a cap_mim_m3_2 stacked on it. Met3 and met5 carry the body net and met4 the gate net, so both MIMs sit between the same two nets and a tile gives about 5.3 pF, or 6.5 fF/um2. KLayout's deck grows each capm by 0.14 um and wants 1.2 um between the grown plates even on one bottom plate, so the MIMs are 1.5 um apart. The gate net leaves on a met2 spine at the bank's left edge and the body net on one at its right. The floating rail's other devices sit in a strip below its bank: XMNF and XDN each in an isolated p-well, each PMOS whose body is not vh in an n-well of its own, and its three res_high_po as serpentines whose schematic lengths are the ones that LVS reports. The logic rail's XMD and follower share one isolated p-well at v5, ringed at vdd5, the follower's replica sits in its own isolated p-well beside it with the same 10 um fingers, and the mirror sits in its own n-well at vh.

The 5 V gates are row cells 15 um tall with a vss rail along the bottom and a v5 rail along the top, so they abut. Nonoverlap places them in two rows that face a channel of met1 tracks, and control in one row with the wake timer's 34 x 20 um capacitor and its 740 um serpentine above the channel. Each block wires its gates from its own hand-written list of nets and track levels, and its script stops if two nets would share a track where they meet. The delay cells hold their serpentine and MOS capacitor inside a wider row cell. The input shifter puts XMN1 and XMN2 on one diffusion across its axis with the latch and the output buffers mirrored about it, and its thin-oxide input inverter in a vdd well of its own outside hvi, 2.0 um from the v5 well. Bias holds its two long res_high_po as serpentines (XR1 in 40 segments, XR2 in 14) whose extracted lengths equal the schematic's, and its PMOS and NMOS mirrors side by side in one orientation.

Each block has its own analog configuration with one row on the block alone, and the block benches of the pulser's configuration simulate its extraction.

| Block | Area | Extracted wiring | Row on the block alone |
|---|---|---|---|
| floating_shifter | 252.5 um2 | 42 fF | a_fall |
| high_predriver | 517.9 um2 | 113 fF | pg_fall |
| low_predriver | 420.2 um2 | 72 fF | ng_rise |
| output_stage | 2,567.6 um2 | 795 fF | out_rise, out_fall |
| floating_rail | 36,472.7 um2 | 9,615 fF | rail_level |
| logic_rail | 13,021.7 um2 | 2,280 fF | rail_floor |
| input_shifter | 240.9 um2 | 29 fF | shifter_delay |
| nonoverlap | 4,750.0 um2 | 442 fF | dead_time |
| control | 2,706.3 um2 | 96 fF | ready_time |
| bias | 2,978.7 um2 | 86 fF | rail_bias |

These come from the clean-clone CI run that the README names. Most of the rails' wiring lies between their own plates (5.8 pF from vfl to vh in the CI run of 052f79f), so it adds to their capacitance. Nonoverlap's extracted wiring slows its gates by 20 to 30%, so the rising dead time reads 3.07 ns at tt on the extraction (nonoverlap bench, CI run of 936b8ff) against 2.57 ns on the schematic (`signoff sim --schematic` of the same bench on the working tree that drew nonoverlap), and the macro's delay grows by about 0.5 ns (5.45 ns at tt on the whole extraction against 4.90 ns in the CI run of 2301b39).

The window of rail_bias (3.3 to 4.7 uA of string current) is the floor that the floating rail needs at tt and the ceiling it can take at ss_hot. The floating rail's schematic fed from an ideal current needs 2.9 uA at the slow corners and 3.75 uA at the fast ones for its 4.4 V floor, and reaches its 5.1 V ceiling at about 4.7 uA at ss_hot (a probe deck run while bias was drawn, not committed). No window holds both ends at every corner, and the row holds because bias itself follows the process the same way (3.39 uA at ss_hot, 4.63 uA at ff_cold, bias bench on its extraction, CI run of 936b8ff).

## The whole macro

`layout/pulser.py` reads every block's GDS and places it. The logic rail sits along the bottom and the floating rail along the top, both 175.4 um wide. Between them a channel holds nonoverlap along its bottom, the two input shifters, bias and control above it, a column of vertical wires, the core (low predriver, floating shifter and high predriver, stacked) and the output stage on the right edge, turned so that its output side, where vh, vss and out leave, is the macro's edge. Blocks sit 6 um apart where a deep n-well meets a foreign n-well (Magic's nwell.7 wants 4.5 um), and the 5 V blocks 3 um apart.

The top's wiring is its own list in `layout/pulser.py`: met3 runs horizontally and met4 vertically, with a via stack where a wire lands on a block's port. Two lanes run the width of the macro, 6 um between the channel and each rail. Lane A carries vss and v5 along the logic rail's top, lane B carries vss, vh, v5 and rail_on along the floating rail's bottom, and met4 risers join them at the left edge and beside the core. vfl leaves the floating rail's band at its right end on met2 and runs down between the core and the output stage. pg and ng leave their predrivers' met2 plates and reach the output stage's gate bars on met1, because vfl's met2 bar lies over the pg bar. Two ports could not take a via from above: the high predriver's input has met2 of its first stage over it, so `a` comes in on met1 from outside the block, and the floating shifter's hs_off pad has the b preset capacitor's met3 plate above it, so it leaves on met2 below the block. `cells/pulser.spice` holds the instances only, and LVS matches the flattened macro against it.

The script also writes `build/lef/pulser.lef` from the layout: the size, each pin as the rectangle of its own metal on the edge, and as obstruction every block's extent on each metal layer together with the top's own wires, less the pins. signoff's lef check passes on it. The macro is 179.4 x 400.4 um, 71,831 um2 (`signoff/pulser_macro.toml`, CI run of 936b8ff), which misses the 70,000 um2 goal by 2.6%. The two rails fix the width, and the channel is as tall as nonoverlap plus bias (106 um), 15 um more than the output stage alone needs.

![pulser](layout_pulser.png)

signoff runs no antenna rules, so Magic's antenna check with the kit's rules runs as `make antenna` (gds read, extract, then antennacheck). It finds no violation on the whole macro, 616 devices, in 32 s (`make antenna CELL=pulser` on the layout of commit 6de08b6), nor on any block alone. The target is not part of CI.

signoff's decks do not report the kit's enclosures of diffusion and taps by their markers: hvi reaches 0.18 um past every diffusion and tap that it touches (diff/tap.22), and psdm and nsdm 0.125 um past theirs (psd.5a and nsd.5a for diffusion, psd.5b and nsd.5b for taps). `make implants` (`tools/implant_rules.py`) checks these on every top cell of every block's GDS and of the macro, flattened, and fails on any miss; it runs in `make test`, so CI runs it, and it found none on the 23 top cells in `build/gds` (every block, each 5 V gate cell and the macro) in the clean-clone CI run of ef416ee. It does not except butting edges as the kit does, so a butted tap would be reported. A block that takes hvi over its whole outline (`thick_oxide` in `layout/shapes.py`) takes it HVI_OVER_DIFF (0.18 um) past its outermost diffusion and taps as well, also where a tap's implant is the block's edge.

## Output stage straps

The output stage is drawn by `layout/output_stage.py`. MP and its cascode share one p+ diffusion in the vh well: 46 contacted strips alternate between vh and out, and between each pair sit MP's gate, 0.3 um of uncontacted diffusion (the mid node) and MC's gate. The schematic lists the 45 stacks one by one, because netgen merges parallel devices but not series stacks, so a single shared mid could not match the drawing. MN has 12 fingers of 20 um in a p-tap ring at vss. Since `out` carries p+ in the vh well and n+ in the substrate, an n-well collector ring at vh sits between MN's ring and the PMOS well, with its own n-tap. vh and vss leave along the bottom edge on met1 and met2 plates, and out on a met3 plate over both devices. pg (met1) and vfl (met2) run along the gate contacts at the top.

Extraction gives capacitance only, so we compute the resistance of the straps by hand from the drawn geometry. Sheet and cut resistances come from the PDK's ngspice parameters (`libs.tech/ngspice/r+c`), at the typical corner and at the high-resistance corner taken to 70 C with the kit's temperature coefficients:

| Element | Typical, 25 C | High, 70 C |
|---|---|---|
| met1, met2 | 0.123 ohm/sq | 0.157 ohm/sq |
| met3 | 0.046 ohm/sq | 0.061 ohm/sq |
| mcon | 9.25 ohm | 19.2 ohm |
| via1 | 4.48 ohm | 12.4 ohm |
| via2 | 3.37 ohm | 7.14 ohm |

We assume every finger carries the same current, so N strips in parallel give the sum of (n/N) squared times one strip's resistance, where n is the number of fingers a strip serves. Along a strip the current leaves evenly into the diffusion, so a strip counts a third of its end-to-end resistance. The met3 plate over MN is taken only as wide as MN's diffusion (9.9 um). The licons into the diffusion are left out, because the device models are fitted on contacted transistors (counted anyway they would add about 1 ohm to each path).

| Segment, vh to out | Typical | High, 70 C |
|---|---|---|
| vh plate, met1 and met2, 74.8 um wide, 4.5 um to the edge | 3.7 mohm | 4.7 mohm |
| vh strips, 1.4 um wide, 20 um along the fingers and 0.5 um to the plate | 13.9 mohm | 17.6 mohm |
| via1 and mcon on the vh strips (248 and 55 a strip) | 8.2 mohm | 17.6 mohm |
| mcon, via1 and via2 on the out strips (55, 124 and 100 a strip) | 10.5 mohm | 22.9 mohm |
| out plate, met3, 72.3 um wide, to the edge | 7.5 mohm | 9.8 mohm |
| vh to out | 44 mohm | 73 mohm |

| Segment, out to vss | Typical | High, 70 C |
|---|---|---|
| out plate, met3, taken 9.9 um wide | 54.5 mohm | 71.4 mohm |
| via2, via1 and mcon on the out strips (50, 62 and 55 a strip) | 51.2 mohm | 115.3 mohm |
| mcon and via1 on the vss strips (55 and 124 a strip) | 31.2 mohm | 68.7 mohm |
| vss strips, 0.86 um wide, 20 um along the fingers and 0.5 um to the plate | 78.3 mohm | 99.7 mohm |
| vss plate along the edge, over the collector and over the p-tap ring | 34.4 mohm | 43.9 mohm |
| out to vss | 250 mohm | 399 mohm |

Both paths are within 0.5 ohm. The edge current peaks above the 140 mA mean of a 10% to 90% edge: the output stage's own bench reads 139 to 226 mA on the rise and 228 to 476 mA on the fall over the five corners (extracted, `signoff run signoff/output_stage.toml` on the working tree that became commit bfb348f, and 226 and 476 mA again at ff_cold from `signoff sim` on commit 9716014). The largest drop across the out-to-vss straps is therefore about 90 mV at ss_hot and at most 120 mV at ff_cold.

The macro's vh, vss and out pins are the output stage's own vh and vss plates and its out plate, where they meet the macro's edge, so the top adds no metal between the output devices and their pins and the two paths above are the whole on-chip resistance. The top's other power wires carry only the predrivers', the rails' and the logic's currents.

We checked every power and output route against the kit's current densities at 90 C, as the technology LEF gives them (2.8 mA/um average and 6.1 mA/um RMS for met1 and met2, 6.8 and 14.9 for met3 and met4, and 0.36, 0.29 and 0.48 mA a cut for mcon, via and via2 and via3), in a continuous 15 MHz burst at ff_cold, where the edges peak highest. Each pulse takes 480 pC from vh (41 pF to 10 V and 2 mA into 5 kOhm for 35 ns) and returns 410 pC through vss. For a pulse train of one sign the RMS current is at most the square root of its peak times its average, which bounds it without a waveform. out carries both edges, so its bound is the square root of the rate times the sum of each edge's peak and charge.

| Route | Drawn | Average | RMS bound | Limit, average and RMS |
|---|---|---|---|---|
| vh pin into the output stage's plate | met1 and met2, 74.8 um along the edge | 7.2 mA | 40 mA (226 mA peak) | 419 mA, 912 mA |
| out pin off the out plate | met3, 91.7 um along the edge | 1.1 mA net | 67 mA | 624 mA, 1,366 mA |
| vss pin into the output stage's plate | met1 and met2, 14.9 um along the edge | 6.2 mA | 54 mA (476 mA peak) | 83 mA, 181 mA |
| vh cuts of the output stage | 5,704 via1 on the 23 vh strips | 7.2 mA | | 1,654 mA |
| out cuts of the output stage | 2,300 via2 on the 23 out strips | 7.2 mA from MP, 6.2 mA to MN | | 1,104 mA |
| vh to the high predriver and floating shifter | met3 and met4, 1.5 um, one cut each of via1 to via3 | 0.12 mA | | 0.29 mA (via1) |
| vfl to the high predriver | met2, 0.4 um, 33 via1 on its bar | 0.12 mA | | 9.6 mA (via1) |
| vss and v5 lanes and risers | met3 and met4, 1.0 to 1.5 um | under 0.5 mA | | 6.8 mA |
| vdd5 pin to the logic rail | met2, 7 um | 0.16 mA (burst mean) | | 19.6 mA |

The pg charge (7 to 9 pC a pulse) sets the current to the high predriver: it comes from vh on each fall and goes to vfl on each rise. Every route holds its average with a margin of at least 2.4, and the output pins their RMS by more than 3. The single cuts on the predriver's vh stack carry 0.12 mA against 0.29 mA, so that stack should get more cuts before any faster burst.

## Simulation

Every bench uses gear integration. The trapezoidal default rings on the regenerative edges of the Schmitt trigger and the shifters, and its overshoot read as 5.31 V gate-source on a gate driven from v5 (stress bench at ff_hot, schematic, `signoff sim`).

## Known limits

In power-down v5 rests on XMD, a diode that must drop at least 0.6 V at ff_hot to keep v5 under 5.0 V with vdd5 at 5.5 V. A diode drops more at ss_cold, so with vdd5 at 4.5 V v5 rests at 3.77 V there until the macro is enabled. Only the power-down logic runs on it then, and the wake bench reads v5 from ready's rise, when the first pulse can start.

The regulated rail costs about 0.6 uA more idle current at tt than the diode-referenced rail it replaced (28.9 uA against 28.3 uA, both from clean-clone CI runs), mostly the mirror and the gate buffer's load from vh.

At the crossing ff_passive_high the floating rail settles at 4.378 V against its 4.4 V floor, because bias runs on v5 and v5 is lower there than before (`doc/crossings.md`). The item is open in `signoff/pending`.

The largest gate-source voltages are now 4.90 V (pulse), 5.02 V (stress) and 5.03 V (collapse), on the whole extracted macro. The next kicks in line, about 0.15 to 0.2 V on a few nonoverlap and control nodes (`armed`, `idle`, `done_b`), were read on probes at ff_cold with the old v5 and were left, because with v5 near 4.7 V they stay under 5.2 V.

The figures in the sections on normal operation and power-down are schematic figures from the clean-clone CI run of commit d9beee2, before the core was drawn, unless a sentence names another run. Those on the floating rail's sink are from the clean-clone CI run of commit 052f79f, and those on the logic rail's design from the clean-clone CI run of commit 2301b39, both with six blocks extracted. The blocks' areas and wiring, the whole macro and the gate-source voltages above are from the clean-clone CI run of commit ef416ee, on the whole extracted macro.
