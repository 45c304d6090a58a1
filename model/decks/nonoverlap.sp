model deck: nonoverlap, trig5 to hs_on and hs_off, pg_back to ls_on
.csparam v5c={v5}
Vv5 v5s 0 {v5}
Rv5 v5s v5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Vfl vfls 0 {vh-vrail}
Rfl vfls vfl 1
Cfl vh vfl 150p

* ready first, then one 33 ns trigger
Vready readys 0 pwl(0 0 2n 0 3n {v5})
Rready readys ready 50
Vtrig trigs 0 pwl(0 0 9.5n 0 10.5n {v5} 42.5n {v5} 43.5n 0)
Rtrig trigs trig5 50
* pg_back follows the floating path: low a few ns after hs_on, high a few ns after hs_off
Vpg pgs 0 pwl(0 {v5} 16n {v5} 17n 0 49.5n 0 50.5n {v5})
Rpg pgs pg_back 50

Xdut trig5 ready v5 pg_back hs_on hs_off ls_on v5 0 nonoverlap
* The high-side latch clears itself only through its 27 ns timeout, and an operating point can leave it
* balanced at half of v5, to resolve high before the trigger. It starts off, as power-up leaves it.
.ic v(hs_on)=0

* next stages and the pulser's wires
Xfs hs_on hs_off a vh vfl 0 floating_shifter
Ca a vh 50f
Xlp ls_on ng v5 0 low_predriver
Cng ng 0 150f
Cw_hs_on hs_on 0 20f
Cw_hs_off hs_off 0 20f
Cw_ls_on ls_on 0 10f
Cw_pg_back pg_back 0 15f

.control
set num_threads=1
tran 10p 80n 0 20p
let mid = v5c/2
meas tran dead trig v(trig5) val=$&mid rise=1 targ v(hs_on) val=$&mid rise=1
meas tran lag trig v(trig5) val=$&mid fall=1 targ v(hs_off) val=$&mid rise=1 td=30n
meas tran floor trig v(pg_back) val=$&mid rise=1 targ v(ls_on) val=$&mid rise=1 td=30n
let dead_rise_ns = dead*1e9
let off_lag_ns = lag*1e9
let ls_floor_ns = floor*1e9
echo "dead_rise_ns = $&dead_rise_ns"
echo "off_lag_ns = $&off_lag_ns"
echo "ls_floor_ns = $&ls_floor_ns"
.endc
.end
