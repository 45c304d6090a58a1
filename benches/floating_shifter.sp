floating shifter: hs_on and hs_off to a, into the first stage of the high predriver
.include $ROOT/cells/high_predriver.spice

.csparam vhc={vh}
.csparam v5c={vdd5-0.5}
.csparam vddc={vdd}

* supplies
Vvh vh_source 0 {vh}
Rvh vh_source vh 1
Vfl vfl_source 0 {vh-4.7}
Rfl vfl_source vfl 1
Cfl vh vfl 150p
* Stands in for the logic rail, which sits about one diode drop below vdd5.
Vv5 v5_source 0 {vdd5-0.5}
Rv5 v5_source v5 1

* stimuli, 50 ohm and 1 ns edges
* The first hs_off pulse sets the latch. The second fires as hs_on falls, as the nonoverlap block does.
Vhs_on hs_on_source 0 pulse(0 {vdd5-0.5} 20n 1n 1n 29n 1)
Rhs_on hs_on_source hs_on 50
Vhs_off hs_off_source 0 pwl(0 0 2n 0 3n {vdd5-0.5} 5n {vdd5-0.5} 6n 0 50n 0 51n {vdd5-0.5} 53n {vdd5-0.5} 54n 0)
Rhs_off hs_off_source hs_off 50

Xdut hs_on hs_off a vh vfl 0 floating_shifter

* next stage, with MP's gate on pg
Xnext a pg pg_back vh vfl v5 0 high_predriver
Cpg pg vh 2p
Cpg_back pg_back 0 20f

.control
set num_threads=1
save v(a) v(hs_on) v(hs_off) v(vh) v(vfl)
tran 10p 80n

* low level of a while hs_on is high, and the middle of its swing
meas tran a_low avg v(a) from=40n to=49n
let amid = (vhc + a_low)/2

* Edges are timed from 10% of the input swing. The set pull-down turns on early in the 1 ns input
* edge and a is already past its middle when hs_on reaches half of v5.
let v5start = 0.1*v5c
meas tran a_fall trig v(hs_on) val=$&v5start rise=1 targ v(a) val=$&amid fall=1 td=15n
meas tran a_restore trig v(hs_off) val=$&v5start rise=2 targ v(a) val=$&amid rise=1 td=40n

let a_fall_ns = a_fall*1e9
let a_restore_ns = a_restore*1e9
let a_above_vfl_v = a_low - (vhc - 4.7)
echo "a_fall_ns = $&a_fall_ns"
echo "a_restore_ns = $&a_restore_ns"
echo "a_low_v = $&a_low"
echo "a_above_vfl_v = $&a_above_vfl_v"
.endc
.end
