floating rail: response to a 1 mA load step on vfl
.param vh_bench = {vh}

* supplies
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
Vvh vhs 0 {vh_bench}
Rvh vhs vh 1
Xlrail vdd5 v5 vh rail_on ilogic 0 logic_rail

* rail_on high from the start, through 50 ohm
Vamr v5 ron 0
Rron ron rail_on 50
Cron rail_on 0 15f

Xbias rail_on irail itimer ilogic v5 0 bias
Xrail vh vfl irail rail_on v5 0 floating_rail
* the timer capacitor sits near mid-range
Vtim itimer 0 1.5
Cvfl vfl 0 50f

* 1 mA pushed into vfl from 2 us to 8 us, 1 ns edges
Istep 0 vfl pwl(0 0 2u 0 2.001u 1m 8u 1m 8.001u 0)

.control
set num_threads=1
save vh vfl
tran 1n 14u
let rail = v(vh) - v(vfl)

* settled levels before, during and after the step
meas tran before avg rail from=1.5u to=2u
meas tran during avg rail from=7.5u to=8u
meas tran after avg rail from=13.5u to=14u
let change_mv = (before - during)*1e3
echo "step_change_mv = $&change_mv"

* First the reservoir alone carries the step, until the sink catches up. The overshoot is how far the
* loop's recovery then carries the rail past its settled level, as a share of that first excursion.
meas tran low min rail from=2u to=8u
meas tran t_low min_at rail from=2u to=8u
meas tran rebound max rail from=t_low to=8u
meas tran high max rail from=8u to=14u
meas tran t_high max_at rail from=8u to=14u
meas tran dip min rail from=t_high to=14u
let on_droop_mv = (before - low)*1e3
let off_droop_mv = (high - before)*1e3
let on_pct = (rebound - during)/(during - low)*100
let off_pct = (after - dip)/(high - after)*100
echo "step_on_droop_mv = $&on_droop_mv"
echo "step_off_droop_mv = $&off_droop_mv"
echo "step_on_overshoot_pct = $&on_pct"
echo "step_off_overshoot_pct = $&off_pct"
let step_overshoot_pct = max(on_pct, off_pct)
echo "step_overshoot_pct = $&step_overshoot_pct"
.endc
.end
