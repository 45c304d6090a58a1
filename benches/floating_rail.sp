floating rail and bias: static level, burst, sink, wake-up and power-down
* Three copies of bias and floating_rail run side by side. Copy a wakes with vfl at vh, then carries the
* burst and the sink ramp. Copy b wakes with vfl at vh - 5.4 V and then powers down. Copy c stays powered
* down with vfl at vh, the state after a long sleep, and gives the power-down current.
.param vh_bench = {vh}
.include $ROOT/cells/bias.spice
.include $ROOT/cells/logic_rail.spice

* supplies
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
* the logic rail on its own vh, enabled with copy a
Vvh_l vhs_l 0 {vh_bench}
Rvh_l vhs_l vh_l 1
Xlrail vdd5 v5 vh_l rail_on_a ilogic_a 0 logic_rail
Vvh_a vhs_a 0 {vh_bench}
Rvh_a vhs_a vh_a 1
Vvh_b vhs_b 0 {vh_bench}
Rvh_b vhs_b vh_b 1
Vam5_a v5 v5_a 0
Vam5_b v5 v5_b 0
Vvh_c vhs_c 0 {vh_bench}
Rvh_c vhs_c vh_c 1
Vam5_c v5 v5_c 0

* rail_on from a v5 gate, 50 ohm and 1 ns edges
Vctl_a ctl_a 0 pwl(0 0 1u 0 1.001u 1)
Vctl_b ctl_b 0 pwl(0 0 1u 0 1.001u 1 5u 1 5.001u 0)
Bron_a ron_a 0 v=v(v5)*v(ctl_a)
Bron_b ron_b 0 v=v(v5)*v(ctl_b)
Vamr_a ron_a ron_am_a 0
Vamr_b ron_b ron_am_b 0
Rron_a ron_am_a rail_on_a 50
Rron_b ron_am_b rail_on_b 50
* rail_on wire and the floating rail's gate load
Cron_a rail_on_a 0 15f
Cron_b rail_on_b 0 15f

* copy a
Xbias_a rail_on_a irail_bias_a itimer_a ilogic_a v5_a 0 bias
Virail_a irail_rail_a irail_bias_a 0
Xrail_a vh_a vfl_a irail_rail_a rail_on_a v5_a 0 floating_rail
* the timer capacitor sits near mid-range
Vtim_a itimer_a 0 1.5
* strap of vfl
Cvfl_a vfl_a 0 50f
* charge of the pg edges, 12 pC each
Iburst_a 0 vfl_a pwl(
+ 0 0 5500.000n 0 5500.250n 4.8m 5502.500n 4.8m 5502.750n 0 5566.667n 0
+ 5566.917n 4.8m 5569.167n 4.8m 5569.417n 0 5633.333n 0 5633.583n 4.8m 5635.833n 4.8m
+ 5636.083n 0 5700.000n 0 5700.250n 4.8m 5702.500n 4.8m 5702.750n 0 5766.667n 0
+ 5766.917n 4.8m 5769.167n 4.8m 5769.417n 0 5833.333n 0 5833.583n 4.8m 5835.833n 4.8m
+ 5836.083n 0 5900.000n 0 5900.250n 4.8m 5902.500n 4.8m 5902.750n 0 5966.667n 0
+ 5966.917n 4.8m 5969.167n 4.8m 5969.417n 0 )
* slow ramp of sink current, doubling every 2 us from 1 mA at 13 us (v(ramp) in volts is the current in mA)
Vramp ramp 0 pwl(0 0 7u 0 13u 1 15u 2 17u 4 19u 8 21u 16)
Bramp_a 0 vfl_a i = v(ramp) * 1m

* copy b
Xbias_b rail_on_b irail_bias_b itimer_b ilogic_b v5_b 0 bias
Virail_b irail_rail_b irail_bias_b 0
Xrail_b vh_b vfl_b irail_rail_b rail_on_b v5_b 0 floating_rail
Vtim_b itimer_b 0 1.5
* the logic rail's share of bias, at its cascode's level
Vil_b ilogic_b 0 4
Cvfl_b vfl_b 0 50f

* copy c
Vron_c rail_on_c 0 0
Xbias_c rail_on_c irail_bias_c itimer_c ilogic_c v5_c 0 bias
Virail_c irail_rail_c irail_bias_c 0
Xrail_c vh_c vfl_c irail_rail_c rail_on_c v5_c 0 floating_rail
Vtim_c itimer_c 0 1.5
Vil_c ilogic_c 0 4
Cvfl_c vfl_c 0 50f

.ic v(vfl_a)={vh_bench} v(vfl_b)={vh_bench-5.4} v(vfl_c)={vh_bench}

.control
set num_threads=1
save ramp vh_a vfl_a vh_b vfl_b v5 rail_on_a rail_on_b irail_bias_a irail_bias_b
+ irail_rail_a xrail_a.vrefn irail_rail_b xrail_b.vrefn
+ i(vvh_a) i(vvh_b) i(vvh_c) i(vam5_c) i(vron_c) i(vam5_a) i(vam5_b) i(vamr_a) i(vamr_b) i(vtim_a) i(virail_a)
tran 0.5n 23u
let rail_a = v(vh_a) - v(vfl_a)
let rail_b = v(vh_b) - v(vfl_b)
let supply_a = -i(vvh_a) + i(vam5_a) + i(vamr_a)
let supply_b = -i(vvh_b) + i(vam5_b) + i(vamr_b)
let supply_c = -i(vvh_c) + i(vam5_c) - i(vron_c)

* settled level, currents
meas tran static_a find rail_a at=4.9u
meas tran static_b find rail_b at=4.9u
meas tran iq avg supply_a from=4u to=5u
meas tran itimer avg i(vtim_a) from=4u to=5u
meas tran irail avg i(virail_a) from=4u to=5u
meas tran off avg supply_c from=10u to=23u
meas tran off_after avg supply_b from=15u to=23u
meas tran v5_level find v(v5) at=4.9u
let static_v = static_a
let iq_ua = iq * 1e6
let itimer_ua = itimer * 1e6
let irail_ua = irail * 1e6
let off_na = off * 1e9
echo "vfl_static_v = $&static_v"
echo "iq_ua = $&iq_ua"
echo "itimer_ua = $&itimer_ua"
echo "irail_ua = $&irail_ua"
echo "off_na = $&off_na"
let off_after_na = off_after * 1e9
echo "off_after_wake_na = $&off_after_na"
echo "v5_v = $&v5_level"

* wake-up, settled within 0.2 V
let err_a = abs(rail_a - static_a) - 0.2
let err_b = abs(rail_b - static_b) - 0.2
meas tran wake_a when err_a=0 fall=last from=1u to=4.9u
meas tran wake_b when err_b=0 fall=last from=1u to=4.9u
let wake_from_vh_us = (wake_a - 1u) * 1e6
let wake_from_low_us = (wake_b - 1u) * 1e6
echo "wake_from_vh_us = $&wake_from_vh_us"
echo "wake_from_low_us = $&wake_from_low_us"

* burst
meas tran burst_min min rail_a from=5.45u to=6.2u
meas tran burst_max max rail_a from=5.45u to=6.2u
let burst_min_v = burst_min
let burst_max_v = burst_max
echo "burst_min_v = $&burst_min_v"
echo "burst_max_v = $&burst_max_v"

* sink, from the slow ramp
let target = static_a - 0.2
meas tran t_sink when rail_a=target fall=1 from=7u to=21u
meas tran sink_ma find v(ramp) at=t_sink
let sink_ma_at_200mv = sink_ma
echo "sink_ma_at_200mv = $&sink_ma_at_200mv"

* follower gate-source voltages through wake-up and power-down
* irail is the excess sink's sense gate and the sink's gate sits above it, so vfl less irail bounds both.
let mpf_vsg_a = v(vfl_a) - v(irail_rail_a)
let mpf_vsg_b = v(vfl_b) - v(irail_rail_b)
let mnf_vgs_a = abs(v(xrail_a.vrefn) - v(vfl_a))
let mnf_vgs_b = abs(v(xrail_b.vrefn) - v(vfl_b))
meas tran vsg_a max mpf_vsg_a from=0 to=5u
meas tran vsg_b max mpf_vsg_b from=0 to=23u
meas tran vgs_a max mnf_vgs_a from=0 to=5u
meas tran vgs_b max mnf_vgs_b from=0 to=23u
let sink_vsg_max_v = max(vsg_a, vsg_b)
let source_vgs_max_v = max(vgs_a, vgs_b)
echo "sink_vsg_max_v = $&sink_vsg_max_v"
echo "source_vgs_max_v = $&source_vgs_max_v"
meas tran irail_vmax max v(irail_bias_a) from=0 to=5u
echo "irail_vds_max_v = $&irail_vmax"
.endc
.end
