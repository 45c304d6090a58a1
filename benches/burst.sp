burst: 64 pulses of 33 ns at 15 MHz, the fastest rate of the trigger, and the floating rail's floor
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}
.csparam vddc={vdd}

Ven ens 0 {vdd}
Vtrig trigs 0 pulse(0 {vdd} 100n 1n 1n 32n 66.667n 64)

.control
set num_threads=1
save v(out) v(trig) v(vh) v(xdut.vfl) v(xdut.v5)
tran 50p 4.5u 0 0.2n

let half = vhc/2
let tmid = vddc/2

let rail = v(vh) - v(xdut.vfl)
* waveforms for the datasheet
wrdata burst.txt rail v(out)
meas tran rail_long_min_v min rail from=50n to=4.5u
meas tran rail_long_max_v max rail from=50n to=4.5u
meas tran v5_min_v min v(xdut.v5) from=50n to=4.5u

* delay of the eighth and the last pulse
meas tran t_trig8 when v(trig)=tmid rise=8
meas tran t_out8 when v(out)=half rise=8
meas tran t_trig64 when v(trig)=tmid rise=64
meas tran t_out64 when v(out)=half rise=64
let delay8_ns = (t_out8 - t_trig8)*1e9
let delay64_ns = (t_out64 - t_trig64)*1e9

echo "rail_long_min_v = $&rail_long_min_v"
echo "rail_long_max_v = $&rail_long_max_v"
echo "v5_min_v = $&v5_min_v"
echo "delay8_ns = $&delay8_ns"
echo "delay64_ns = $&delay64_ns"
.endc
.end
