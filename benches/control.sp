control bench: wake delay at three bias currents, ready fall, rail_on hold and power-down current
.csparam half={(vdd5-0.5)/2}

* v5 stands in for logic_rail at vdd5 less a diode drop, one source per copy to read currents apart
Vv5_low v5_src_low 0 {vdd5-0.5}
Rv5_low v5_src_low v5_low 1
Vv5_mid v5_src_mid 0 {vdd5-0.5}
Rv5_mid v5_src_mid v5_mid 1
Vv5_high v5_src_high 0 {vdd5-0.5}
Rv5_high v5_src_high v5_high 1

* en5 up at 5 us, down at 15.05 us during a pulse, up again at 15.5 us
Ven en_src 0 pwl(0 0 4.9995u 0 5.0005u {vdd5-0.5} 15.0495u {vdd5-0.5} 15.0505u 0 15.4995u 0 15.5005u {vdd5-0.5})
Ren en_src en5 50
* ls_on from nonoverlap: low for a pulse from 15.0 us to 15.1 us
Vls ls_src 0 pwl(0 {vdd5-0.5} 14.9995u {vdd5-0.5} 15.0005u 0 15.0995u 0 15.1005u {vdd5-0.5})
Rls ls_src ls_on 50

* bias stand-in: ideal itimer of 0.7, 1.0 and 1.3 uA, present only while rail_on is high
* The factor on v5 less itimer copies the compliance of the PMOS output in bias, so the
* timer node settles at v5 instead of being driven above it.
Bitimer_low v5_low itimer_low i=0.7u*v(rail_on_low)/v(v5_src_low)*min(1,max(0,(v(v5_src_low)-v(itimer_low))/0.2))
Bitimer_mid v5_mid itimer_mid i=1.0u*v(rail_on_mid)/v(v5_src_mid)*min(1,max(0,(v(v5_src_mid)-v(itimer_mid))/0.2))
Bitimer_high v5_high itimer_high i=1.3u*v(rail_on_high)/v(v5_src_high)*min(1,max(0,(v(v5_src_high)-v(itimer_high))/0.2))

Xlow en5 ls_on itimer_low ready_low rail_on_low v5_low 0 control
Xmid en5 ls_on itimer_mid ready_mid rail_on_mid v5_mid 0 control
Xhigh en5 ls_on itimer_high ready_high rail_on_high v5_high 0 control

* loads: ready goes to four gate inputs of nonoverlap (10 fF), rail_on to bias and
* floating_rail switch gates (50 fF), both with wire
Cready_low ready_low 0 10f
Cready_mid ready_mid 0 10f
Cready_high ready_high 0 10f
Crail_low rail_on_low 0 50f
Crail_mid rail_on_mid 0 50f
Crail_high rail_on_high 0 50f

.options method=gear

.control
set num_threads=1
save en5 ls_on ready_low ready_mid ready_high rail_on_mid itimer_mid i(Vv5_mid)
tran 1n 17.2u 0 2n

* power-down current, settled
let supply = -i(Vv5_mid)
meas tran off_current avg supply from=3u to=4.9u
let off_na = off_current*1e9

* wake delay
meas tran delay_low trig v(en5) val=$&half td=4.9u rise=1 targ v(ready_low) val=$&half td=4.9u rise=1
meas tran delay_mid trig v(en5) val=$&half td=4.9u rise=1 targ v(ready_mid) val=$&half td=4.9u rise=1
meas tran delay_high trig v(en5) val=$&half td=4.9u rise=1 targ v(ready_high) val=$&half td=4.9u rise=1
let ready_delay_0u7_us = delay_low*1e6
let ready_delay_1u0_us = delay_mid*1e6
let ready_delay_1u3_us = delay_high*1e6

* enabled current once the timer capacitor has charged
meas tran on_current avg supply from=14u to=14.9u
let on_na = on_current*1e9

* en5 falling during a pulse
meas tran ready_fall trig v(en5) val=$&half td=15u fall=1 targ v(ready_mid) val=$&half td=15u fall=1
let ready_fall_ns = ready_fall*1e9
meas tran rail_held_v min v(rail_on_mid) from=15.06u to=15.099u
meas tran rail_fall trig v(ls_on) val=$&half td=15.05u rise=1 targ v(rail_on_mid) val=$&half td=15.05u fall=1
let rail_fall_ns = rail_fall*1e9

* second wake after 450 ns of power-down
meas tran delay_again trig v(en5) val=$&half td=15.4u rise=1 targ v(ready_mid) val=$&half td=15.4u rise=1
let ready_again_us = delay_again*1e6

echo "off_na = $&off_na"
echo "ready_delay_0u7_us = $&ready_delay_0u7_us"
echo "ready_delay_1u0_us = $&ready_delay_1u0_us"
echo "ready_delay_1u3_us = $&ready_delay_1u3_us"
echo "on_na = $&on_na"
echo "ready_fall_ns = $&ready_fall_ns"
echo "rail_held_v = $&rail_held_v"
echo "rail_fall_ns = $&rail_fall_ns"
echo "ready_again_us = $&ready_again_us"
.endc
.end
