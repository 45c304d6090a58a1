dead time: one rising trigger into nonoverlap, for the mismatch run
.csparam half={(vdd5-0.5)/2}
.csparam vddc={vdd}

* v5 stands in for logic_rail at vdd5 less a diode drop
Vv5 v5_src 0 {vdd5-0.5}
Rv5 v5_src v5 1

* ready first, so the trigger edge at 10 ns arms nothing and starts the pulse
Vready ready_src 0 pwl(0 0 2n 0 3n {vdd5-0.5})
Rready ready_src ready 50
Vtrig trig_src 0 pwl(0 0 9.5n 0 10.5n {vdd5-0.5})
Rtrig trig_src trig5 50
* pg stays at vh for the whole run
Vpg pg_src 0 {vdd5-0.5}
Rpg pg_src pg_back 1k

Xdut trig5 ready v5 pg_back hs_on hs_off ls_on v5 0 nonoverlap

* loads as in the pulser: the floating shifter's pull-down gates and the low predriver's input
Chs_on hs_on 0 50f
Chs_off hs_off 0 50f
Cls_on ls_on 0 30f

.control
set num_threads=1
save trig5 hs_on
tran 10p 25n
meas tran dead_rise trig v(trig5) val=half rise=1 targ v(hs_on) val=half rise=1
let dead_rise_ns = dead_rise*1e9
echo "dead_rise_ns = $&dead_rise_ns"
.endc
.end
