nonoverlap bench: dead time, hs_off, ls_on release, runt, early trigger and ready cut
.csparam half={(vdd5-0.5)/2}

* v5 stands in for logic_rail at vdd5 less a diode drop
Vv5 v5_src 0 {vdd5-0.5}
Rv5 v5_src v5 1

* trig5: early (ready low), 33 ns, 1.5 ns runt, 7.5 ns with ready falling 3 ns in,
* then two 10 ns triggers with the pg_back stand-in stuck high and stuck low, and a last
* normal one before a long idle stretch
Vtrig trig_src 0 pwl(0 0 19.5n 0 20.5n {vdd5-0.5} 79.5n {vdd5-0.5} 80.5n 0
+ 149.5n 0 150.5n {vdd5-0.5} 182.5n {vdd5-0.5} 183.5n 0
+ 299.5n 0 300.5n {vdd5-0.5} 301n {vdd5-0.5} 302n 0
+ 399.5n 0 400.5n {vdd5-0.5} 407n {vdd5-0.5} 408n 0
+ 449.5n 0 450.5n {vdd5-0.5} 459.5n {vdd5-0.5} 460.5n 0
+ 549.5n 0 550.5n {vdd5-0.5} 559.5n {vdd5-0.5} 560.5n 0
+ 649.5n 0 650.5n {vdd5-0.5} 659.5n {vdd5-0.5} 660.5n 0)
Rtrig trig_src trig5 50
Vready ready_src 0 pwl(0 0 39.5n 0 40.5n {vdd5-0.5} 402.5n {vdd5-0.5} 403.5n 0
+ 419.5n 0 420.5n {vdd5-0.5})
Rready ready_src ready 50

* rail_on stays high, so hs_off is also held while ready is low
Xdut trig5 ready v5 pg_back hs_on hs_off ls_on v5 0 nonoverlap

* loads: a 20 um x 0.5 um floating-shifter pull-down gate (40 fF) plus 10 fF of wire
Chs_on hs_on 0 50f
Chs_off hs_off 0 50f
* low predriver input (30 fF)
Cls_on ls_on 0 30f

* pg_back stand-in for the floating path and high predriver
* Ideal buffers and delay lines make pg_back fall 4 ns after hs_on rises and rise 4 ns after hs_off rises.
Bon_copy on_copy 0 v=v(hs_on)
Ton on_copy 0 on_late 0 z0=1k td=4n
Ron on_late 0 1k
Boff_copy off_copy 0 v=v(hs_off)
Toff off_copy 0 off_late 0 z0=1k td=4n
Roff off_late 0 1k
* pull_enable and restore_enable break the loop on purpose to exercise the two timeouts.
Vpull_enable pull_enable 0 pwl(0 1 440n 1 441n 0 540n 0 541n 1)
Vrestore_enable restore_enable 0 pwl(0 1 540n 1 541n 0 600n 0 601n 1)
Bpg 0 pg_back i=1m*(v(restore_enable)*(1+tanh(4*v(off_late)-2*{vdd5-0.5}))*(v(v5)-v(pg_back))
+ -v(pull_enable)*(1+tanh(4*v(on_late)-2*{vdd5-0.5}))*v(pg_back))
Cpg pg_back 0 50f
.ic v(pg_back)={vdd5-0.5}

.control
set num_threads=1
save trig5 ready hs_on hs_off ls_on pg_back i(Vv5)
tran 10p 1100n 0 50p uic

* quiescent current, ready high and no trigger
* The timeout ramps take about 300 ns to settle completely, so the window starts late.
let supply = -i(Vv5)
meas tran idle_current avg supply from=1000n to=1100n
let idle_na = idle_current*1e9

* early trigger ignored
meas tran early_hs_on_v max v(hs_on) from=40n to=100n

* 33 ns trigger
meas tran dead_rise trig v(trig5) val=$&half td=140n rise=1 targ v(hs_on) val=$&half td=140n rise=1
meas tran ls_fall trig v(trig5) val=$&half td=140n rise=1 targ v(ls_on) val=$&half td=140n fall=1
meas tran hs_on_width trig v(hs_on) val=$&half td=140n rise=1 targ v(hs_on) val=$&half td=140n fall=1
meas tran hs_off_width trig v(hs_off) val=$&half td=140n rise=1 targ v(hs_off) val=$&half td=140n fall=1
meas tran hs_off_lag trig v(hs_on) val=$&half td=140n fall=1 targ v(hs_off) val=$&half td=140n rise=1
meas tran ls_floor trig v(pg_back) val=$&half td=140n rise=1 targ v(ls_on) val=$&half td=140n rise=1
let dead_rise_ns = dead_rise*1e9
let ls_fall_ns = ls_fall*1e9
let hs_on_width_ns = hs_on_width*1e9
let hs_off_ns = hs_off_width*1e9
let hs_off_lag_ns = hs_off_lag*1e9
let ls_on_floor_ns = ls_floor*1e9

* 1.5 ns runt
meas tran runt_hs_on_v max v(hs_on) from=295n to=340n

* 7.5 ns trigger cut by ready
meas tran cut_pg_fall when v(pg_back)=$&half td=395n fall=1
meas tran cut_hs_fall when v(hs_on)=$&half td=395n fall=1
let cut_hold_ns = (cut_hs_fall-cut_pg_fall)*1e9
meas tran ready_low_ls_on_v min v(ls_on) from=416n to=420n
meas tran ready_low_hs_on_v max v(hs_on) from=416n to=420n

* pg_back stuck high: hs_on released by the hold timeout
meas tran hold_timeout trig v(hs_on) val=$&half td=445n rise=1 targ v(hs_on) val=$&half td=445n fall=1
let hold_timeout_ns = hold_timeout*1e9

* pg_back stuck low: ls_on released by its own timeout
meas tran release_timeout trig v(hs_on) val=$&half td=545n fall=1 targ v(ls_on) val=$&half td=545n rise=1
let release_timeout_ns = release_timeout*1e9

* overlap of ls_on with a low pg_back, up to the stuck-low case
let overlap_flag = (v(ls_on) gt $&half) * (v(pg_back) lt $&half)
meas tran overlap integ overlap_flag from=0 to=540n
let overlap_ns = overlap*1e9

echo "idle_na = $&idle_na"
echo "early_hs_on_v = $&early_hs_on_v"
echo "dead_rise_ns = $&dead_rise_ns"
echo "ls_fall_ns = $&ls_fall_ns"
echo "hs_on_width_ns = $&hs_on_width_ns"
echo "hs_off_ns = $&hs_off_ns"
echo "hs_off_lag_ns = $&hs_off_lag_ns"
echo "ls_on_floor_ns = $&ls_on_floor_ns"
echo "runt_hs_on_v = $&runt_hs_on_v"
echo "cut_hold_ns = $&cut_hold_ns"
echo "ready_low_ls_on_v = $&ready_low_ls_on_v"
echo "ready_low_hs_on_v = $&ready_low_hs_on_v"
echo "overlap_ns = $&overlap_ns"
echo "hold_timeout_ns = $&hold_timeout_ns"
echo "release_timeout_ns = $&release_timeout_ns"
.endc
.end
