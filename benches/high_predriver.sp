high predriver: a to pg into the gate of MP, with the pg_back sense
.include $ROOT/cells/output_stage.spice

.csparam vhc={vh}
.csparam v5c={vdd5-0.5}

* supplies
Vvh vh_source 0 {vh}
Rvh vh_source vh 1
* Stands in for the logic rail, which sits about one diode drop below vdd5.
Vv5 v5_source 0 {vdd5-0.5}
Rv5 v5_source v5 1
* floating rail at its idle level, with its own 150 pF
Vfl vfl_source 0 {vh-4.7}
Rfl vfl_source vfl 1
Cfl vh vfl 150p

* The low level of a sits about one threshold above vfl, as the floating shifter leaves it.
Va a_source 0 pulse({vh} {vh-3.7} 10n 1n 1n 30n 100n)
Ra a_source a 50

Xdut a pg pg_back vh vfl v5 0 high_predriver

* MP loads pg, MN held off
Xout pg 0 out vh vfl 0 output_stage
Cload out 0 41p
Rload out 0 5k
Cpg_back pg_back 0 20f

.control
set num_threads=1
save v(a) v(pg) v(pg_back) v(out) v(vh) v(vfl)
tran 10p 80n

* levels
let amid = vhc - 3.7/2
let pgmid = vhc - 4.7/2
let v5half = v5c/2

* edges
meas tran pg_fall trig v(a) val=$&amid fall=1 targ v(pg) val=$&pgmid fall=1
meas tran pg_rise trig v(a) val=$&amid rise=1 targ v(pg) val=$&pgmid rise=1
meas tran pgback_fall trig v(pg) val=$&pgmid fall=1 targ v(pg_back) val=$&v5half fall=1
meas tran pgback_rise trig v(pg) val=$&pgmid rise=1 targ v(pg_back) val=$&v5half rise=1

let pg_fall_ns = pg_fall*1e9
let pg_rise_ns = pg_rise*1e9
let pgback_fall_ns = pgback_fall*1e9
let pgback_rise_ns = pgback_rise*1e9
echo "pg_fall_ns = $&pg_fall_ns"
echo "pg_rise_ns = $&pg_rise_ns"
echo "pgback_fall_ns = $&pgback_fall_ns"
echo "pgback_rise_ns = $&pgback_rise_ns"
.endc
.end
