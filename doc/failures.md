# Design failures

Each entry is a failure met in simulation, its cause and what was done about it. Open ones are also in `signoff/pending`.

## Decoupling capacitor with no model
The logic rail's gate capacitor was first drawn 100 um long, and ngspice stopped with "could not find a valid modelname". The kit's g5v0d10v5 models are binned only up to 20 um of length. The capacitor is now 50 fingers of 20 um.

## Logic rail too high at ff_hot
With a bleed of four stacked 20 um diodes the bleed was only 28 nA at ff_hot, the rail's diode sat deep in weak inversion and v5 reached 5.198 V against the 5.2 V ceiling. Three diodes drew 311 nA, too much of the power-down budget because the rail stays up when powered down. Three diodes of two 20 um halves each give 152 nA and 5.15 V at ff_hot (logic_rail bench).

## Wake timer charged by itimer alone
A timer capacitor charged only by the bias current could not hold its window: at tt it moved from 1.43 us to 0.77 us as itimer went from 0.7 to 1.3 uA. A switched res_high_po from v5 now charges the same capacitor together with itimer, and ready rises 0.87 to 1.21 us after en5 at every corner (control bench). Note that ready therefore no longer proves that bias is running.

## ls_on released while hs_on was still held
In the stress bench at tt, a 3 ns trigger let ls_on rise for 0.5 ns while hs_on was still held high, so MN turned on as MP did and 57 pC flowed through both (13.8% of C x VH). The floor delay and the release timer reset a few gate delays after hs_on rises, and a trigger that ended inside that window released ls_on. ls_on is now gated by hs_on's inverse directly, and the cut-short pulses of the stress bench show no overlap (cut_shoot_pct 2e-6 at tt).

## Power-down current (open)
The standby bench draws 2.92 uA at tt. The operating point shows 2.65 uA of gate-induced drain leakage in MP, whose gate sits at vh while its drain is held at 0 V, and about 0.2 uA of the same in the floating rail's sink. The row asks for 500 nA at ff_hot. Narrowing MP cannot reach it without losing the edge rates, so the fix has to lower MP's gate-drain voltage in power-down (for example a cascode PMOS whose gate is held near vfl). This is the first recorded attempt.

## Floating rail sink current (open)
The follower's sink carries 0.09 to 0.26 mA at 0.2 V of error against the 1 mA in the plan (floating_rail bench, slow ramp). The 5 V PMOS gains only 120 to 140 mV a decade below threshold, so 1 mA at 0.2 V needs 22 to 35 uA of quiescent current, against a rail budget of 15 uA. The burst itself stays inside its window (vh less vfl at least 4.24 V against 4.0 V), so the plan's number is kept as an open row.
