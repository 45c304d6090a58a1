model deck: high predriver, a to pg into MP, and the pg_back sense
.csparam vhc={vh}
.csparam v5c={v5}
.csparam railc={vrail}
Vvh vhs 0 {vh}
Rvh vhs vh 1
Vfl vfls 0 {vh-vrail}
Rfl vfls vfl 1
Cfl vh vfl 150p
Vv5 v5s 0 {v5}
Rv5 v5s v5 1

* a swings from vh down to about a threshold above vfl, as the floating shifter leaves it
Va as 0 pulse({vh} {vh-vrail+1} 10n 1n 1n 30n 100n)
Ra as a 50

Xdut a pg pg_back vh vfl v5 0 high_predriver

* MP on pg with MN held off, nonoverlap's inputs on pg_back, and the pulser's wires
Xout pg 0 out vh vfl 0 output_stage
Cload out 0 41p
Rload out 0 5k
Xback_inv pg_back pg_back_b v5 0 logic_inverter
Xback_nand v5 pg_back ok_b v5 0 logic_nand2
Cw_pg pg 0 60f
Cw_pg_back pg_back 0 15f

.control
set num_threads=1
tran 5p 80n 0 20p
let a_mid = vhc - (railc - 1)/2
let pg_mid = vhc - railc/2
let mid = v5c/2
meas tran fall trig v(a) val=$&a_mid fall=1 targ v(pg) val=$&pg_mid fall=1
meas tran rise trig v(a) val=$&a_mid rise=1 targ v(pg) val=$&pg_mid rise=1
meas tran back trig v(pg) val=$&pg_mid rise=1 targ v(pg_back) val=$&mid rise=1
let pg_fall_ns = fall*1e9
let pg_rise_ns = rise*1e9
let pgback_rise_ns = back*1e9
echo "pg_fall_ns = $&pg_fall_ns"
echo "pg_rise_ns = $&pg_rise_ns"
echo "pgback_rise_ns = $&pgback_rise_ns"
.endc
.end
