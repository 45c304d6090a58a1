logic rail: v5 in power-down, at the macro's idle load and through a 15 MHz burst of its pulses
.include $ROOT/cells/bias.spice
.csparam vdd5c={vdd5}
.param boost=1.5u
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Xrail vdd5 v5 vh rail_on ibias_r 0 logic_rail
Vib ibias_r ibias 0

* bias, with the floating rail's string and the wake timer held at their working levels
Xbias rail_on irail itimer ibias v5 0 bias
Virail irail 0 4
Vitimer itimer 0 1.5

* enable at 2 us; rail_on swings to v5 as control drives it
Ven en 0 pwl(0 0 2u 0 2.01u 1)
Bron rail_on 0 v = v(en) > 0.5 ? v(v5) : 0

* Loads measured on the whole macro: 4 uA enabled and idle (the lowest of the five corners), and
* 18.2 pC a pulse at v5 = 4.5 V (ff_hot, the largest), which grows as v5^1.9. Power-down leaves the bleed alone.
Bidle v5 0 i = v(en) > 0.5 ? 4u : 0
Vshape shape 0 pulse(0 1 30u 1n 1n 5n 66.667n 64)
Bburst v5 0 i = 3.033m * v(shape) * pow(max(v(v5), 0)/4.5, 1.9)
* the same pulses from 0.8 us after rail_on, the earliest ready
Vwake wake 0 pulse(0 1 2.8u 1n 1n 5n 66.667n 30)
Bwake v5 0 i = 3.033m * v(wake) * pow(max(v(v5), 0)/4.5, 1.9)

.control
set num_threads=1
save v(v5) v(en) v(xrail.g) v(xrail.t) v(xrail.gs) v(xrail.m) v(xrail.r2) i(Vvdd5) i(Vvh) i(Vib)
tran 1n 35u 0 2n

meas tran v5_down_v avg v(v5) from=0.5u to=2u
meas tran i_down avg i(Vvdd5) from=0.5u to=2u
meas tran i_vh_down avg i(Vvh) from=0.5u to=2u
meas tran v5_idle_v avg v(v5) from=28u to=30u
meas tran i_vh avg i(Vvh) from=28u to=30u
meas tran v5_burst_min_v min v(v5) from=30u to=35u
meas tran v5_burst_mean_v avg v(v5) from=33.2u to=34.27u
meas tran v5_at_1us find v(v5) at=3u
meas tran v5_wake_max_v max v(v5) from=2u to=10u
meas tran ib_wake avg i(Vvh) from=2.1u to=2.5u
meas tran g_wake_max max v(xrail.g) from=2u to=10u
meas tran t_v5max when v(v5)=5.2 cross=1
meas tran v5_wake_min_v min v(v5) from=2.8u to=5u
meas tran g_at_0u5 find v(xrail.g) at=2.5u
meas tran g_at_1us find v(xrail.g) at=3u
meas tran g_idle avg v(xrail.g) from=28u to=30u
meas tran t_idle avg v(xrail.t) from=28u to=30u
meas tran gs_idle avg v(xrail.gs) from=28u to=30u
meas tran m_idle avg v(xrail.m) from=28u to=30u
meas tran r2_idle avg v(xrail.r2) from=28u to=30u
meas tran g_burst_min min v(xrail.g) from=30u to=35u
meas tran g_burst_mean avg v(xrail.g) from=33.2u to=34.27u
meas tran ib_idle avg i(Vib) from=28u to=30u
let v5_light_v = max(v5_down_v, v5_idle_v)
let down_na = -(i_down + i_vh_down)*1e9
let vh_ua = -i_vh*1e6
echo "v5_light_v = $&v5_light_v"
echo "v5_down_v = $&v5_down_v"
echo "v5_idle_v = $&v5_idle_v"
echo "v5_burst_min_v = $&v5_burst_min_v"
echo "v5_burst_mean_v = $&v5_burst_mean_v"
echo "v5_wake_min_v = $&v5_wake_min_v"
echo "down_na = $&down_na"
echo "vh_ua = $&vh_ua"
.endc
.end
