model deck: floating shifter, hs_on and hs_off to a, into the high predriver
.csparam vhc={vh}
.csparam v5c={v5}
Vvh vhs 0 {vh}
Rvh vhs vh 1
Vfl vfls 0 {vh-vrail}
Rfl vfls vfl 1
Cfl vh vfl 150p
Vv5 v5s 0 {v5}
Rv5 v5s v5 1

* nonoverlap's output drivers, so that hs_on and hs_off have their own edges
* The first hs_off pulse sets the latch, the second fires as hs_on falls.
Vhs_on_b hs_on_bs 0 pulse({v5} 0 20n 1n 1n 29n 1)
Rhs_on_b hs_on_bs hs_on_b 50
Vhs_off_b hs_off_bs 0 pwl(0 {v5} 2n {v5} 3n 0 5n 0 6n {v5} 50n {v5} 51n 0 53n 0 54n {v5})
Rhs_off_b hs_off_bs hs_off_b 50
Xon_drive hs_on_b hs_on v5 0 logic_driver
Xoff_drive hs_off_b hs_off v5 0 logic_driver
Cw_hs_on hs_on 0 20f
Cw_hs_off hs_off 0 20f

Xdut hs_on hs_off a vh vfl 0 floating_shifter

* next stage with MP's gate, and the pulser's wires
Xnext a pg pg_back vh vfl v5 0 high_predriver
Cpg pg vh 2p
Cw_a a 0 5f
Cw_pg pg 0 60f
Cw_pg_back pg_back 0 15f

.control
set num_threads=1
tran 5p 80n 0 20p
meas tran a_low avg v(a) from=40n to=49n
let a_mid = (vhc + a_low)/2
let mid = v5c/2
meas tran fall trig v(hs_on) val=$&mid rise=1 targ v(a) val=$&a_mid fall=1 td=15n
meas tran restore trig v(hs_off) val=$&mid rise=2 targ v(a) val=$&a_mid rise=1 td=40n
let float_fall_ns = fall*1e9
let float_restore_ns = restore*1e9
echo "float_fall_ns = $&float_fall_ns"
echo "float_restore_ns = $&float_restore_ns"
.endc
.end
