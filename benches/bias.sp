bias: switched currents into their loads' levels, on and off
.csparam v5c={vdd5-0.5}
* bench stand-in for the logic rail
Vv5 v5s 0 {vdd5-0.5}
Rv5 v5s v5 1

* rail_on from a v5 gate, low for the first 5 us
Vctl ctl 0 pwl(0 0 5u 0 5.001u 1)
Bron ron 0 v=v(v5)*v(ctl)
Rron ron rail_on 50
Cron rail_on 0 15f

* The floating rail's string sits about 5.5 V under vh with 4 uA in it (XDP's gate under vfl), and the
* timer capacitor and the logic rail's cascode near 1.5 V and 4 V.
Vrail rail_s 0 {vh-5.5}
Vam_rail rail_s irail 0
Vtimer timer_s 0 1.5
Vam_timer itimer timer_s 0
Vlogic logic_s 0 4
Vam_logic logic_s ilogic 0

Xdut rail_on irail itimer ilogic v5 0 bias

.control
set num_threads=1
save rail_on v5 i(vv5) i(vam_rail) i(vam_timer) i(vam_logic)
tran 2n 12u

* off, then on after settling
meas tran off avg i(vv5) from=4u to=5u
meas tran rail_off avg i(vam_rail) from=4u to=5u
meas tran irail avg i(vam_rail) from=11u to=12u
meas tran itimer avg i(vam_timer) from=11u to=12u
meas tran ilogic avg i(vam_logic) from=11u to=12u
let off_na = -off * 1e9
let irail_off_na = rail_off * 1e9
let irail_ua = irail * 1e6
let itimer_ua = itimer * 1e6
let ilogic_ua = ilogic * 1e6
echo "irail_ua = $&irail_ua"
echo "itimer_ua = $&itimer_ua"
echo "ilogic_ua = $&ilogic_ua"
echo "off_na = $&off_na"
echo "irail_off_na = $&irail_off_na"

* time to within 5% of the settled string current
let settle = abs(i(vam_rail) - irail) - 0.05 * irail
meas tran t_settle when settle=0 fall=last from=5u to=12u
let settle_us = (t_settle - 5u) * 1e6
echo "settle_us = $&settle_us"
.endc
.end
