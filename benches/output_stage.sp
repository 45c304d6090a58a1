output stage: both predrivers drive one pulse into the transducer load
.include $ROOT/cells/high_predriver.spice
.include $ROOT/cells/low_predriver.spice

.csparam vhc={vh}

* supplies
Vvh vh_source 0 {vh}
Rvh vh_source vh 1
Vfl vfl_source 0 {vh-4.7}
Rfl vfl_source vfl 1
Cfl vh vfl 150p
* Stands in for the logic rail, which sits about one diode drop below vdd5.
Vv5 v5_source 0 {vdd5-0.5}
Rv5 v5_source v5 1

* The macro's order: ls_on falls, a falls after the dead time, a rises, and ls_on rises once pg is back
* at vh. The low level of a sits about one threshold above vfl, as the floating shifter leaves it.
Vls ls_source 0 pulse({vdd5-0.5} 0 5n 1n 1n 38n 200n)
Rls ls_source ls_on 50
Va a_source 0 pulse({vh} {vh-3.7} 8n 1n 1n 30n 200n)
Ra a_source a 50

Xhigh a pg pg_back vh vfl v5 0 high_predriver
Xlow ls_on ng v5 0 low_predriver
Xdut pg ng out vh vfl 0 output_stage
Cpg_back pg_back 0 20f

* transducer element and bond
Cload out 0 40p
Rload out 0 5k
Cbond out 0 1p

.control
set num_threads=1
save v(out) v(pg) v(ng)
tran 10p 80n

* edges
let low10 = 0.1*vhc
let high90 = 0.9*vhc
meas tran t10r when v(out)=low10 rise=1
meas tran t90r when v(out)=high90 rise=1
meas tran t90f when v(out)=high90 fall=1
meas tran t10f when v(out)=low10 fall=1

* peak load current of each edge, which the straps carry
let iload = 41p*deriv(v(out)) + v(out)/5k
meas tran iload_max max iload from=5n to=40n
meas tran iload_min min iload from=40n to=80n

let rise_ns = (t90r - t10r)*1e9
let fall_ns = (t10f - t90f)*1e9
let rise_peak_ma = iload_max*1e3
let fall_peak_ma = -iload_min*1e3
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "rise_peak_ma = $&rise_peak_ma"
echo "fall_peak_ma = $&fall_peak_ma"
.endc
.end
