floating keep: pg held at vh in power-down while vfl drifts

.csparam vhc={vh}

* supplies
Vvh vh_source 0 {vh}
Rvh vh_source vh 1
* on-chip decoupling, assumed
Cvh vh 0 100p
* Stands in for the logic rail, which sits about one diode drop below vdd5.
Vv5 v5_source 0 {vdd5-0.5}
Rv5 v5_source v5 1
Cv5 v5 0 10p

* The floating rail is undriven in power-down. An ideal source through 1 ohm walks it from its idle
* level down to vh - 5.4 V, up to vh and back, with the rail's own 150 pF across it.
* Keep the ramps at 5 V/ms or slower. Leakage moves the real rail far slower than that, and a faster
* ramp couples b in the shifter above vh through the clamp's gate, which no device there pulls back.
Vfl vfl_source 0 pwl(0 {vh-4.7} 50u {vh-4.7} 60u {vh-5.4} 100u {vh-5.4} 1.2m {vh} 1.3m {vh} 2.4m {vh-5.4} 2.5m {vh-5.4})
Rfl vfl_source vfl_rail 1
Cfl vh vfl_rail 150p

* ammeters on the block pins
Vivh vh vh_blocks 0
Vivfl vfl vfl_rail 0

* stimuli, 50 ohm and 1 ns edges
* One hs_off pulse sets the latch after power-up, then both inputs stay low.
Vhs_on hs_on_source 0 0
Rhs_on hs_on_source hs_on 50
Vhs_off hs_off_source 0 pwl(0 0 2n 0 3n {vdd5-0.5} 5n {vdd5-0.5} 6n 0)
Rhs_off hs_off_source hs_off 50
Vng ng_source 0 {vdd5-0.5}
Rng ng_source ng 50

* blocks
Xshifter hs_on hs_off a vh_blocks vfl 0 floating_shifter
Xpredriver a pg pg_back vh_blocks vfl v5 0 high_predriver
Xoutput pg ng out vh vfl 0 output_stage

* loads: a few nonoverlap gates on pg_back, the transducer and bond pad on out
Cpg_back pg_back 0 20f
Cload out 0 41p
Rload out 0 5k

.control
set num_threads=1
save v(a) v(pg) v(hs_on) v(hs_off) v(ng) v(out) v(pg_back) v(vh) v(vfl) v(v5) i(vivh) i(vivfl) v(xshifter.b) v(xshifter.foot_a) v(xshifter.foot_b) v(xpredriver.stage1) v(xpredriver.stage2) v(xpredriver.stage3) v(xpredriver.sense_top) v(xpredriver.sense)
tran 1n 2.5m 0 500n

* idle with the rail at its normal level
meas tran ivh_idle avg i(vivh) from=40u to=50u
meas tran ivfl_idle avg i(vivfl) from=40u to=50u

* drifting rail
let vh_minus_pg = v(vh) - v(pg)
let vh_minus_a = v(vh) - v(a)
meas tran pg_hold max vh_minus_pg from=100n to=2.5m
meas tran a_hold max vh_minus_a from=100n to=2.5m
meas tran ivh_low_rail avg i(vivh) from=90u to=100u
meas tran ivh_high_rail avg i(vivh) from=1.25m to=1.3m
meas tran out_max max v(out) from=100n to=2.5m

let ivh_idle_na = ivh_idle*1e9
let ivfl_idle_na = ivfl_idle*1e9
let ivh_low_rail_na = ivh_low_rail*1e9
let ivh_high_rail_na = ivh_high_rail*1e9
echo "pg_hold_v = $&pg_hold"
echo "a_hold_v = $&a_hold"
echo "out_max_v = $&out_max"
echo "ivh_idle_na = $&ivh_idle_na"
echo "ivfl_idle_na = $&ivfl_idle_na"
echo "ivh_low_rail_na = $&ivh_low_rail_na"
echo "ivh_high_rail_na = $&ivh_high_rail_na"

* device limits over every MOS of the path, source taken as the lower NMOS or higher PMOS diffusion
define lower(x, y) (x + y - abs(x - y))/2
define upper(x, y) (x + y + abs(x - y))/2
let vgs_max = 0
let vds_max = 0
let vgs_max = upper(vgs_max, vecmax(abs(v(hs_on) - lower(v(xshifter.foot_a), 0))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.foot_a) - 0)))
let vgs_max = upper(vgs_max, vecmax(abs(v(hs_off) - lower(v(xshifter.foot_b), 0))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.foot_b) - 0)))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xshifter.foot_a), v(a)) - v(vfl))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.foot_a) - v(a))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xshifter.foot_b), v(xshifter.b)) - v(vfl))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.foot_b) - v(xshifter.b))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(a), v(vh)) - v(a))))
let vds_max = upper(vds_max, vecmax(abs(v(a) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xshifter.b), v(vh)) - v(xshifter.b))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.b) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(a), v(vh)) - v(xshifter.b))))
let vds_max = upper(vds_max, vecmax(abs(v(a) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xshifter.b), v(vh)) - v(a))))
let vds_max = upper(vds_max, vecmax(abs(v(xshifter.b) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(a), v(vh)) - v(xpredriver.stage3))))
let vds_max = upper(vds_max, vecmax(abs(v(a) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xpredriver.stage1), v(vh)) - v(a))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage1) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(a) - lower(v(xpredriver.stage1), v(vfl)))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage1) - v(vfl))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xpredriver.stage2), v(vh)) - v(xpredriver.stage1))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage2) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(xpredriver.stage1) - lower(v(xpredriver.stage2), v(vfl)))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage2) - v(vfl))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xpredriver.stage3), v(vh)) - v(xpredriver.stage2))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage3) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(xpredriver.stage2) - lower(v(xpredriver.stage3), v(vfl)))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.stage3) - v(vfl))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(pg), v(vh)) - v(xpredriver.stage3))))
let vds_max = upper(vds_max, vecmax(abs(v(pg) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(xpredriver.stage3) - lower(v(pg), v(vfl)))))
let vds_max = upper(vds_max, vecmax(abs(v(pg) - v(vfl))))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(xpredriver.sense_top), v(vh)) - v(pg))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.sense_top) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(v5) - lower(v(xpredriver.sense_top), v(xpredriver.sense)))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.sense_top) - v(xpredriver.sense))))
let vgs_max = upper(vgs_max, vecmax(abs(v(v5) - lower(v(xpredriver.sense), 0))))
let vds_max = upper(vds_max, vecmax(abs(v(xpredriver.sense) - 0)))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(pg_back), v(v5)) - v(xpredriver.sense))))
let vds_max = upper(vds_max, vecmax(abs(v(pg_back) - v(v5))))
let vgs_max = upper(vgs_max, vecmax(abs(v(xpredriver.sense) - lower(v(pg_back), 0))))
let vds_max = upper(vds_max, vecmax(abs(v(pg_back) - 0)))
let vgs_max = upper(vgs_max, vecmax(abs(upper(v(out), v(vh)) - v(pg))))
let vds_max = upper(vds_max, vecmax(abs(v(out) - v(vh))))
let vgs_max = upper(vgs_max, vecmax(abs(v(ng) - lower(v(out), 0))))
let vds_max = upper(vds_max, vecmax(abs(v(out) - 0)))
echo "vgs_max_v = $&vgs_max"
echo "vds_max_v = $&vds_max"
.endc
.end
