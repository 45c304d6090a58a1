logic rail: v5 in power-down, at the macro's idle load, through a 15 MHz burst of its pulses and after a wake-up
.include $ROOT/cells/bias.spice
.csparam vdd5c={vdd5}
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Xrail vdd5 v5 vh rail_on ibias 0 logic_rail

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
save v(v5) v(en) i(Vvdd5) i(Vvh)
tran 1n 35u 0 2n

meas tran v5_down_v avg v(v5) from=0.5u to=2u
meas tran i_down avg i(Vvdd5) from=0.5u to=2u
meas tran i_vh_down avg i(Vvh) from=0.5u to=2u
meas tran v5_wake_min_v min v(v5) from=2.8u to=5u
meas tran v5_wake_max_v max v(v5) from=2u to=10u
meas tran v5_idle_v avg v(v5) from=28u to=30u
meas tran i_vh avg i(Vvh) from=28u to=30u
meas tran v5_burst_min_v min v(v5) from=30u to=35u
meas tran v5_burst_mean_v avg v(v5) from=33.2u to=34.27u
let v5_light_v = max(v5_down_v, v5_idle_v)
let down_na = -(i_down + i_vh_down)*1e9
let vh_ua = -i_vh*1e6
echo "v5_light_v = $&v5_light_v"
echo "v5_down_v = $&v5_down_v"
echo "v5_idle_v = $&v5_idle_v"
echo "v5_burst_min_v = $&v5_burst_min_v"
echo "v5_burst_mean_v = $&v5_burst_mean_v"
echo "v5_wake_min_v = $&v5_wake_min_v"
echo "v5_wake_max_v = $&v5_wake_max_v"
echo "down_na = $&down_na"
echo "vh_ua = $&vh_ua"
.endc
.end
