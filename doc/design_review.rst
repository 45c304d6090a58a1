Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan and worked concrete failing cases through it. The table keeps each finding, how the circuit answers it, and the bench that shows it. A second set of cases (S1 to S3) was found later by reading the plan again. Figures in this table and the next are schematic figures at tt from the benches named in the last column, read from the ``signoff run`` of ``.ci/run`` in a clean clone of commit d9beee2, before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by (tt figure)
   * - R1
     - At the fast corners with vdd5 at 5.5 V, every gate driven rail to rail from vdd5 sits at 5.5 V, and output coupling pushes it past the limit.
     - high
     - Every 5 V block runs from v5, which logic_rail makes a diode drop below vdd5, at most 5.2 V.
     - logic_rail bench, ``v5_light_v`` 4.56 V (5.15 V at ff_hot); rows vgs_pulse and vgs_stress, ``pulse.vgs_max_v`` 4.84 V
   * - R2
     - Powered down with ``a`` low, pg follows a relaxing vfl and MP conducts while MN holds the output low.
     - high
     - hs_off fires on every fall of hs_on, rail_on falls only after ls_on is back high, and a half-latch keeper holds ``a`` at vh.
     - floating_keep bench, ``pg_hold_v`` 0.005 V; collapse bench, ``mp_vsg_max_v`` below 1 mV
   * - R3
     - A class-A follower of about 10 uA cannot return the charge of an 8-pulse burst, so vh less vfl collapses toward 2.5 V.
     - high
     - A push-pull follower and 158 pF between vh and vfl (MIM over a PMOS gate capacitor).
     - stress bench, ``rail_min_v`` 4.47 V and ``last_delay_ns`` 4.88 ns; floating_rail_cap bench, ``c_pf`` 158 pF; the sink carries only 0.19 mA at 0.2 V of error, which stays open (row rail_sink)
   * - R4
     - ``a`` clamped a fixed distance below vh does not track vfl, so the first predriver stage either conducts or misreads ``a``.
     - medium
     - A PMOS with its gate at vfl in each pull-down path stops ``a`` about one threshold above vfl.
     - floating_path bench, ``a_low_margin_v`` 2.01 V and ``vh_minus_a_max_v`` 3.80 V
   * - R5
     - A 2 ns trigger gives nothing at ss_hot but a runt near 5 V at ff_cold.
     - medium
     - The rising dead time is at least 2 ns at ff_cold and is the minimum-width filter.
     - nonoverlap bench, ``dead_rise_ns`` 2.58 ns (2.21 ns at ff_cold); stress bench, ``runt_v`` 2 mV
   * - R6
     - A fixed falling dead time turns MN on before pg is back at ff_hot in a burst, or stretches the width.
     - medium
     - ls_on is released by pg_back after a 1 ns floor, with a 27 ns timeout.
     - pulse bench, ``shoot_pct`` 4e-6 and ``width_ns`` 33.9 ns; stress bench, ``last_shoot_pct`` 4e-6
   * - R7
     - At wake-up after a long power-down the sink's gate returns to its bias while its source is near vh, about 5.8 V gate-source.
     - high
     - A 1 MOhm res_high_po holds the sink's gate at vfl, and six diodes clamp vfl within 5.4 V of vh.
     - floating_rail bench, ``sink_vsg_max_v`` 1.05 V; collapse bench, ``vgs_max_v``; planted fault ``sink_clamp_to_ground`` (caught by the standby row)
   * - S1
     - A pulse cut short at about 3 ns leaves a low pulse travelling in the floating path while a stale pg_back lets ls_on turn MN on.
     - high
     - hs_on is held until pg_back has fallen (27 ns timeout). The stress bench then showed ls_on released for 0.5 ns by a reset race in the release gate, now gated directly by hs_on.
     - stress bench, ``cut_shoot_pct`` 2e-6 over 3, 5 and 7.5 ns triggers and enable falling 3 ns in; nonoverlap bench, ``overlap_ns`` 0
   * - S2
     - The wake-up time was never measured from a floating rail that had drifted to vh in a long sleep.
     - medium
     - The wake bench starts once with vfl at vh and once at vh less 5.4 V, and reports the longer time. The run from vh showed a crowbar pulse before ready, fixed by holding hs_off during wake-up.
     - wake bench, ``wake_us`` 1.06 us
   * - S3
     - No figure judged the output while the trigger was high or pulsing through power-down and wake-up.
     - medium
     - glitch_v in the stress bench spans from the end of each turn-off to the first rising trigger after ready. The wake bench reports the highest output before its first good pulse.
     - stress bench, ``glitch_v`` 7 uV; wake bench, ``early_max_v`` 1.2 mV

Review of the changes
---------------------

Three later changes changed the architecture: a cascode PMOS under MP with its gate at vfl, a switch that removes the supply of the floating rail's reference string and source follower in power-down, and hs_off held high while the rail wakes up. They were reviewed the same way, by working cases through the changed netlists by hand, with no part in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - en falls within a gate delay of the end of the rising dead time. hs_on rises and latches while the new hold has already raised hs_off, so both are high for about three gate delays.
     - low
     - The hold's last NAND takes hs_on's inverse from the high-side latch itself, so hs_off drops on the edge that raises hs_on.
     - stress bench, ``cut_shoot_pct``; nonoverlap bench, ``hs_off_ns``
   * - C2
     - The collapse bench's 1 MOhm pull never holds vfl at vh, because the sink leaks about 1 uA at that voltage, so its rows are judged about 1 V short of the state they name.
     - low
     - The bench now prints ``rail_at_wake_v`` (vh less vfl when en rises). Starting vfl at vh instead leaves the shifter's latch in an arbitrary state that no slow drift reaches, so that start stays with the wake bench, where the hold of C1 resets it.
     - collapse bench, ``rail_at_wake_v``; wake bench, ``early_max_v``
   * - C3
     - The cascode was described as free, and its power-down voltages were misstated.
     - low
     - The comment and the design notes now give the cost (both PMOS 900 um) and the 6 to 8 pC it returns into vfl on each output edge.
     - none needed

The plan's own checks that were found sound (the input shifter's ratio at ss_cold, the order of the dead times, single-pulse width, kick-back on pg and ng, the largest drain-source voltage, MN holding the output low, the idle current and the CI time) were not reworked here. The power-down current, which the review left open until MP's leakage was simulated, was first over its limit and is now met by the cascode and the switch (``doc/failures.md``).

Review of the drawn-core plan
-----------------------------

The plan for drawing the core, with the repairs it ordered, was reviewed the same way by a reviewer who ran probe benches in a scratch copy. E1 to E6 are the repairs to the circuit and its benches, D1 to D3 the faults in the layout plan. Unless a line names another run, figures are from the clean-clone CI run that the README's results table names, on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Power-up at tt with vdd5, then vh, then vdd, each over 10 us, en and trig low: 8.35 V on the output for about 7 ns while vdd passes 0.9 V. A standby run at ff_hot once settled with MP and MN both on.
     - high
     - Fixed. The input shifters' latches had no drive with vdd absent and resolved through a trigger when it came up. They now carry a power-up preset. The powerup bench then found MP conducting after power-up with vh first at ff_hot (119 uA from vh), because the floating shifter's latch came up with ``a`` low. Two MIM presets now make it come up with ``a`` at vh (``doc/failures.md``).
     - powerup bench, rows powerup_out_tt, powerup_out, powerup_vh_tt and powerup_vh. All six orders at every corner by ``make powerup`` (``doc/powerup.md``): at most 21 mV on the output and 5.9 uA from vh.
   * - E2
     - logic_rail_burst had been narrowed to ss_hot, where ss_cold read 3.67 V against 3.8 V.
     - medium
     - Fixed. The row holds at every corner again. The dip was set by the decoupling, so it was doubled (a second 60 pF gate capacitor and eight more MIM units).
     - logic_rail bench, row logic_rail_burst: 3.85 V at ss_cold (``signoff sim``)
   * - E3
     - The 1 mA sink budget stood for the rail's floor in a long burst, which no bench measured.
     - medium
     - Fixed. A 64-pulse burst at 15 MHz with the row rail_long_min, run at ss_hot and ss_cold in CI and at every corner by ``make burst`` (``doc/burst.md``). rail_sink stays open in ``signoff/pending``.
     - burst bench, row rail_long_min
   * - E4
     - glitch_v started 84 ns after en fell mid-pulse and 50 ns after the power-down, and the wake bench read only 60 ns of every 100 ns.
     - medium
     - Fixed. Each stress window starts where the turn-off ends (output below 1% of vh). The wake bench reads everything from en rising to the trigger of the first good pulse.
     - stress bench, row glitch; wake bench, row wake_glitch
   * - E5
     - vgs_stress read 5.32 V at ff_hot on the inverter after the wake timer, whose gate went 0.18 V below ground as en fell.
     - medium
     - Fixed. The dip was the trapezoidal rule's numerical ringing, so every simulation uses gear integration. A real kick of 0.3 V above v5 on wake_b then showed, and wake_b now carries a gate capacitor.
     - stress, pulse and collapse benches, rows vgs_stress, vgs_pulse and vgs_collapse, all at most 5.2 V
   * - E6
     - The input_shifter and control benches were in the configuration with no row, so nothing ran them.
     - low
     - Fixed. Rows shifter_delay (trigger to trig5, at most 1.5 ns) and ready_time (0.8 to 1.5 us). The low_predriver bench has its row in its own configuration and left the pulser's.
     - input_shifter and control benches
   * - D1
     - A block row whose deck names a cell beyond the block cannot run in the block's analog configuration.
     - high
     - Fixed. Each block deck includes its next stage (output_stage for both predrivers, high_predriver for the floating shifter), and each block's configuration lists only that block.
     - signoff/floating_shifter.toml, signoff/high_predriver.toml and signoff/low_predriver.toml, rows a_fall, pg_fall and ng_rise
   * - D2
     - The added benches would take CI to about 29 minutes.
     - medium
     - Fixed. Power-up orders, the burst and the dead-time samples are cut as the plan's time table says, with the full sweeps as make targets. The CI time is in the README.
     - the clean-clone CI run
   * - D3
     - XMPB, pg_back's PMOS with its body at v5, had no legal well.
     - low
     - Fixed. It sits in an n-well of its own at v5, at least 4.55 um from both deep n-wells and 2 um from the vh well.
     - high_predriver DRC (KLayout and Magic's full rules) and LVS
   * - N1
     - Found by this work: the wake bench set only vfl at vh, so the shifter's latch started wherever the operating point put it. Started with ``a`` a volt below vh, the schematic read 0.86 V on the output before the first good pulse at tt, before and after the power-up capacitors.
     - high
     - Fixed. A long NMOS from ``b`` to vss, gated by hs_off, resets the latch during the wake hold whatever vfl does, and the wake bench starts the latch in that worst state.
     - wake bench, row wake_glitch: 2.1 mV at ff_hot

Model and datasheet
-------------------

The Python model, its bench and the datasheet were checked against the extracted core at the five corners in the clean-clone CI run that the README names. Two faults of the model bench were found on the way, neither of them in the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The low predriver's model deck never finished at ff_cold and ff_hot stepped to 35 C: the time step crawled at MN's turn-on under gear integration.
     - medium
     - Fixed. Every model deck has a 20 ps step ceiling.
     - model bench at every corner
   * - M2
     - Mismatch samples set by a second seed option after the header would all be the same sample, because ngspice keeps the first seed (a probe deck, seeds 7 and 8).
     - medium
     - Fixed. Each sample gets a copy of the header with the mismatch switch and the seed set in place.
     - model bench at tt, model_delay_sigma_ns


Power path
----------

The review of the landed core and model found one fault in the power path (P1), and drawing the power path and the crossings found five more (L1 to L5). Unless a line names another run, figures are from the clean-clone CI run of commit 052f79f, with the floating shifter, both predrivers, the output stage, the floating rail and the logic rail extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - The logic_rail bench loaded v5 with its bleed and 45 uA, while the macro draws 4 to 6 uA at rest and about 250 uA in a 15 MHz burst. A probe of the pulser took v5 to 3.55 V at ss_cold in a 32-pulse burst, against the 3.8 V for which MN is sized.
     - medium
     - Fixed. The logic_rail bench takes the macro's measured idle current and charge per pulse. The rail keeps its diode for power-down and adds a 400 um follower whose gate is fed from vh while rail_on is high, so v5 rides near vdd5 at the slow corners and stays at or under 5.2 V at the fast ones.
     - burst bench, row v5_burst_floor: 4.06 V at ss_hot, 4.41 V at ss_cold; logic_rail bench, rows logic_rail_burst (4.00 V at ss_hot) and logic_rail_max (5.15 V at ff_hot); signoff/logic_rail.toml, row rail_floor
   * - L1
     - The follower's gate takes 4 to 8 us after rail_on to settle, so a burst that starts as soon as ready rises runs on the diode: v5 falls to 3.55 V at ss_cold in the wake bench. A 1:16 mirror that settled it in 0.5 us let v5 reach vdd5 (5.50 V) at a wake-up at ff_cold, because the mirror's reference node floats up in power-down.
     - medium
     - Fixed by the regulated rail (V2 below).
     - wake bench, row wake_v5
   * - L2
     - The first overshoot figure of the floating rail's load step divided the first dip by the settled change and read 134 to 161%. That ratio grows with the loop's gain and says nothing about its damping.
     - low
     - Fixed. The row reads how far the loop's recovery carries the rail past its settled level, as a share of the first dip, and the dip is printed beside it.
     - floating_rail_step bench, row rail_step_overshoot: at most 0.19% (ss_hot)
   * - L3
     - Once a block is drawn, the pulser simulates its extraction, so the two circuit faults, each a patch of a drawn block's schematic, no longer reached the simulation (the narrowed MN still gave a fall of 2.51 ns at tt).
     - medium
     - Fixed. Both faults now make the same slip in the drawing and the schematic, so LVS passes and the rows read the fault.
     - faults checks of the pulser configuration: rows standby_current and fall
   * - L4
     - The top benches read MP's and MN's currents by device name, which an extraction renumbers, so the shoot-through rows were voided once the output stage was drawn.
     - medium
     - Fixed. The currents come from the output stage's vh and vss straps, each counted only while its device's gate is at least 0.3 V into its swing, because the straps also carry the junction charge of ``out``.
     - pulse and stress benches, rows shoot_through, last_shoot and cut_shoot: 0 at every corner
   * - L5
     - At the crossings, the logic rail's follower gate, set by a diode stack that follows the process, lets v5 reach 5.228 V at ss_cold_high (vdd5 5.5 V, 5.478 V gate-source in the pulse bench) and drop out to 3.799 V at ff_hot_low (vdd5 4.5 V) in a burst.
     - medium
     - Fixed by the regulated rail (V1 and W2 below).
     - ``make crossings`` (``doc/crossings.md``), rows logic_rail_max, logic_rail_burst and vgs_pulse_ceiling

Regulated logic rail
--------------------

The review of the drawn power path (V1 to V4) found that the logic rail limited the macro, and a review of the plan for its repair, with probe benches, set five conditions on it (W1 to W5). The rail now sets its follower's gate from a ground-referenced copy of the floating rail's string plus replicas of the follower and of a gate buffer (``doc/design.md``). Unless a line names another run, figures are from the clean-clone CI run of commit 2301b39, with the six drawn blocks extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every worst gate-source voltage is a 5 V gate at v5 plus a kick, and v5 followed the process: 5.28 V in stress at ff_cold and 5.478 V at the crossing ss_cold_high.
     - high
     - Fixed. v5 sits at the string's level, which holds within about 0.3 V over the corners, and the two kicks that set the worst figures are softened: a one-sided pull-down holds the trigger shifter's xb while its input falls, and the timers' output inverters are twice as wide.
     - rows vgs_pulse_ceiling, vgs_stress_ceiling and vgs_collapse_ceiling (at most 5.2 V): 4.89 V (pulse, tt), 5.06 V (stress, tt), 4.94 V (collapse, tt) at worst; ``make crossings``, ss_cold_high: 4.96 V (vgs_pulse_ceiling), at most 5.16 V over every crossing (ss_passive_low)
   * - V2
     - Pulses from ready ran on the diode, because the follower's gate settled 4 to 8 us after rail_on: v5 at 3.55 V at ss_cold, and no row read it.
     - medium
     - Fixed. A follower from vh drives the gate, so the gate is up within a few hundred nanoseconds of the string's current, and the mirror's cascode keeps ibias near its level in power-down so that nothing surges at wake-up.
     - rows wake_v5 (at least 3.8 V) and wake_v5_max (at most 5.0 V, including a wake-up after a short power-down): v5 at least 4.22 V after ready (ss_hot), at most 4.85 V (tt); logic_rail bench, row logic_rail_wake: at least 4.15 V (ss_hot)
   * - V3
     - The whole macro would land at 0.070 to 0.076 mm2 with the logic rail's 24 tiles of decoupling.
     - medium
     - Fixed. The decoupling is 12 tiles, sized on the burst floor at vh 9 V (6 tiles left 0.06 V of margin at ff_hot_low), and the reference adds no resistor.
     - signoff/logic_rail.toml: area 13,022 um2 against 23,670 um2; row rail_floor 4.12 V (ss_hot)
   * - V4
     - v5 spread with mismatch as far as with the process at a corner (sigma 69 mV at tt from a stack of 0.42 um diodes).
     - medium
     - Fixed. The string's devices are long (10 um PMOS, 4 um NMOS) and the replicas wide (80 and 20 um).
     - rows logic_rail_max_mismatch (ff_hot) and logic_rail_burst_mismatch (ss_hot), 30 samples each: at most 4.83 V and at least 3.96 V
   * - W1
     - The power-down diode held v5 at 5.15 V at ff_hot, and enabled at idle it carried the load at 5.02 V.
     - high
     - Fixed. XMD is a 2/4 diode that drops 0.73 V at ff_hot. The power-down level is then 3.77 V at ss_cold with vdd5 at 4.5 V, so the wake row reads v5 from ready's rise (``doc/failures.md``).
     - row logic_rail_max (power-down and idle, at most 5.0 V): at most 4.77 V (ff_hot, power-down); standby_current 184 nA at ff_hot against 227 nA before
   * - W2
     - Half of vh as the target spends 0.5 V of the window on vh's range.
     - high
     - Fixed. The target is a ground-referenced string, which follows neither the process nor vh.
     - logic_rail bench, ``v5_idle_v`` over the corners and crossings: 4.47 to 4.77 V over the five corners, 4.42 to 4.79 V over the crossings (``make crossings``, commit 2301b39)
   * - W3
     - A divider's tap would carry the replica's current, and would sit at vh in power-down.
     - high
     - Fixed. The string and the replicas carry one current from the mirror and nothing else; in power-down the mirror is off and the string's top switch open, gs and g are at vss, and no node of the reference sits at vh.
     - row logic_rail_max; rows vgs_collapse and vds_collapse
   * - W4
     - The follower's gate holds 3.2 pC, which a class-A replica current moves in 80 us.
     - medium
     - Fixed with a gate buffer rather than a boost. Three boosts were tried and overshot or oscillated (``doc/failures.md``).
     - rows logic_rail_wake and wake_v5 at every corner
   * - W5
     - A resistor divider would take the area that halving the decoupling gives back.
     - medium
     - Fixed. The reference is five small devices and the replicas, with no resistor.
     - signoff/logic_rail.toml, area
   * - G1
     - Found while the rail was built: at a wake-up the gate switches' channel charge took gs 0.55 V below ground (10.55 V across XPH2 at ff_hot), and a cascode gated by rail_on shared h's charge with the ibias wire, so the mirror's surge lifted v5 to vdd5 at ff_cold.
     - high
     - Fixed. Shorter gate switches and a slower rail_off, and the cascode's gate on v5 so that ibias rests near its level.
     - rows vds_collapse (at most 10.09 V) and vgs_collapse_ceiling; row wake_v5_max
   * - G2
     - Found by the crossings: with v5 lower, bias gives the floating rail less current, and vh less vfl settles at 4.378 V against 4.4 V at ff_passive_high (4.416 V before).
     - low
     - Open, in ``signoff/pending``. No attempt yet.
     - ``make crossings`` (``doc/crossings.md``), row rail_static

Whole macro drawn
-----------------

Cases found while the remaining blocks were drawn and the top assembled. Figures are from the whole extracted macro unless the last column names a block's own run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A via stack dropped onto the high predriver's input pad also touched met2 of its first stage, so ``a`` joined another net.
     - high
     - Fixed. ``a`` reaches the pad on met1 from outside the block, and every landing of the top's wiring was checked for foreign met2 beside it.
     - LVS of ``signoff/pulser_macro.toml``
   * - T2
     - nonoverlap's v5 is on met1 under its vss met2 strap at the left edge, and a tap placed on the nearest met1 landed on ``armed_b`` and tied it to v5.
     - high
     - Fixed. The tap lands on the lower row's v5 rail, where no met2 runs.
     - LVS of ``signoff/pulser_macro.toml``
   * - T3
     - The floating shifter's hs_off pad lies under the met3 plate of its b preset capacitor, so no via can rise from it.
     - medium
     - Fixed. hs_off leaves on met2 below the block and rises to met3 1.5 um clear of the plate.
     - DRC and LVS of ``signoff/pulser_macro.toml``
   * - T4
     - nonoverlap's extracted wiring slows its gates by 20 to 30%: the rising dead time reads 3.07 ns at tt against 2.57 ns on the schematic, and the macro's delay grows by about 0.5 ns.
     - low
     - Accepted. The dead time stays inside its 2.0 to 4.5 ns row at every corner, and the delay far inside 20 ns.
     - rows dead_time (``signoff/nonoverlap.toml``) and delay
   * - T5
     - No window on bias's string current holds at every corner: the floating rail needs 3.75 uA at ff for its floor and takes only 4.7 uA at ss_hot before its ceiling.
     - medium
     - The row rail_bias is set from the tt floor and the ss_hot ceiling (3.3 to 4.7 uA), and holds because bias follows the process the same way as the rail's need.
     - row rail_bias (``signoff/bias.toml``), rows rail_static and rail_level
   * - T6
     - The macro has no decoupling between vh and vss. With 0.3 nH on vh, vss and out the die's vh rings and a device sees 10.71 V drain to source at ff_cold.
     - high
     - The datasheet's Application section requires 0.1 nH on vh, vss and out with 100 nF at the package, under which every pulse row holds at the five corners.
     - package bench, ``make package``
   * - T7
     - The area misses its 70,000 um2 goal: the channel must be as tall as nonoverlap plus bias (106 um), 15 um more than the output stage needs.
     - low
     - Open, in ``signoff/pending``. A bias with its serpentines laid flat, or nonoverlap in three rows, would take the 15 um back.
     - ``signoff/pulser_macro.toml``, ``pulser.area_um2``
   * - T8
     - A trigger just past the shortest that passes released MN under a starting turn-on (18.6% of C x VH at tt, ``signoff sim`` on e20878f).
     - medium
     - Fixed. ``quiet`` starts hs_off, and the floor counts from its end.
     - row short_shoot
