floating path: hs_on and hs_off to pg, MP and the transducer load

* vh - vfl, overridden with --at vdrop=4.0 or 5.4 for the dynamic window
.param vdrop=4.7

.csparam vhc={vh}
.csparam v5c={vdd5-0.5}
.csparam vdropc={vdrop}

* supplies
Vvh vh_source 0 {vh}
Rvh vh_source vh 1
* on-chip decoupling, assumed
Cvh vh 0 100p
* Stands in for the logic rail, which sits about one diode drop below vdd5.
Vv5 v5_source 0 {vdd5-0.5}
Rv5 v5_source v5 1
Cv5 v5 0 10p

* The real floating rail is built separately, so an ideal source through 1 ohm and the rail's own 150 pF stand in for it.
Vfl vfl_source 0 {vh-vdrop}
Rfl vfl_source vfl_rail 1
Cfl vh vfl_rail 150p

* ammeters on the block pins
Vivh vh vh_blocks 0
Vivfl vfl vfl_rail 0

* stimuli, 50 ohm and 1 ns edges
* The first hs_off pulse sets the latch after power-up.
Vhs_on hs_on_source 0 pulse(0 {vdd5-0.5} 22n 1n 1n 32n 1)
Rhs_on hs_on_source hs_on 50
Vhs_off hs_off_source 0 pwl(0 0 2n 0 3n {vdd5-0.5} 5n {vdd5-0.5} 6n 0 55n 0 56n {vdd5-0.5} 58n {vdd5-0.5} 59n 0)
Rhs_off hs_off_source hs_off 50
Vng ng_source 0 pwl(0 {vdd5-0.5} 20n {vdd5-0.5} 21n 0 62n 0 63n {vdd5-0.5})
Rng ng_source ng 50

* blocks
Xshifter hs_on hs_off a vh_blocks vfl 0 floating_shifter
Xpredriver a pg pg_back vh_blocks vfl v5 0 high_predriver
Xoutput pg ng out vh vfl 0 output_stage

* loads: a few nonoverlap gates on pg_back, the transducer and bond pad on out
Cpg_back pg_back 0 20f
Cload out 0 41p
Rload out 0 5k

* Replica of the predriver for the first stage's threshold. It has its own ideal supplies, because
* a forced input on a shared vh stalls the timestep when pg falls. They stay at 0 V through the
* transient, where even an idle replica stalled it, and are raised for the threshold sweep.
Vreplica a_replica 0 0
Vvh_replica vh_replica 0 0
Vfl_replica vfl_replica 0 0
Xreplica a_replica pg_replica pg_back_replica vh_replica vfl_replica v5_source 0 high_predriver
Cpg_replica pg_replica vfl_replica 1p
Cpg_back_replica pg_back_replica 0 20f

.control
set num_threads=1
save v(a) v(pg) v(hs_on) v(hs_off) v(ng) v(out) v(pg_back) v(vh) v(vfl) v(v5) i(vivh) i(vivfl) v(xshifter.b) v(xshifter.foot_a) v(xshifter.foot_b) v(xpredriver.stage1) v(xpredriver.stage2) v(xpredriver.stage3) v(xpredriver.sense_top) v(xpredriver.sense) v(xreplica.stage1)
* The timestep can stall on the pg edge, which a 20 ps ceiling cures.
tran 10p 130n 0 20p

* levels
let v5half = v5c/2
let pgmid = vhc - vdropc/2
let pgnear = vhc - 1
let out10 = 0.1*vhc
let out90 = 0.9*vhc

* edges
meas tran pg_fall trig v(hs_on) val=$&v5half rise=1 td=15n targ v(pg) val=$&pgmid fall=1 td=15n
meas tran pg_rise trig v(hs_off) val=$&v5half rise=1 td=50n targ v(pg) val=$&pgmid rise=1 td=50n
meas tran out_rise trig v(out) val=$&out10 rise=1 targ v(out) val=$&out90 rise=1
meas tran pgback_fall trig v(pg) val=$&pgnear fall=1 td=15n targ v(pg_back) val=$&v5half fall=1 td=15n
meas tran pgback_rise trig v(pg) val=$&pgnear rise=1 td=50n targ v(pg_back) val=$&v5half rise=1 td=50n

* levels of a while hs_on is high
meas tran a_low avg v(a) from=40n to=54n
let vh_minus_a = v(vh) - v(a)
meas tran vh_minus_a_max max vh_minus_a from=10n to=130n

* currents while a is low, and charge per pulse
meas tran ivfl_low avg i(vivfl) from=40n to=54n
meas tran ivh_low avg i(vivh) from=40n to=54n
meas tran pg_low_after min v(pg) from=60n to=130n
meas tran qvfl integ i(vivfl) from=15n to=130n

let pg_fall_ns = pg_fall*1e9
let pg_rise_ns = pg_rise*1e9
let out_rise_ns = out_rise*1e9
let pgback_fall_ns = pgback_fall*1e9
let pgback_rise_ns = pgback_rise*1e9
let ivfl_crowbar_ua = ivfl_low*1e6
let ivh_pulse_ua = ivh_low*1e6
let qvfl_pc = qvfl*1e12
let a_above_vfl_v = a_low - (vhc - vdropc)
echo "pg_fall_ns = $&pg_fall_ns"
echo "pg_rise_ns = $&pg_rise_ns"
echo "out_rise_ns = $&out_rise_ns"
echo "pgback_fall_ns = $&pgback_fall_ns"
echo "pgback_rise_ns = $&pgback_rise_ns"
echo "vh_minus_a_max_v = $&vh_minus_a_max"
echo "a_above_vfl_v = $&a_above_vfl_v"
echo "ivfl_crowbar_ua = $&ivfl_crowbar_ua"
echo "ivh_pulse_ua = $&ivh_pulse_ua"
echo "qvfl_pc = $&qvfl_pc"
let pg_dip_v = vhc - pg_low_after
echo "pg_dip_v = $&pg_dip_v"
set a_low_level = $&a_low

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

* The first stage's threshold is where the replica's stage1 crosses the middle of the floating swing.
let sweep_low = vhc - vdropc
let sweep_high = vhc
alter vvh_replica dc = $&sweep_high
alter vfl_replica dc = $&sweep_low
dc vreplica $&sweep_low $&sweep_high 2m
let stage_mid = vhc - vdropc/2
meas dc threshold when v(xreplica.stage1)=$&stage_mid cross=1
let a_low_margin_v = threshold - $a_low_level
echo "a_threshold_v = $&threshold"
echo "a_low_margin_v = $&a_low_margin_v"
.endc
.end
