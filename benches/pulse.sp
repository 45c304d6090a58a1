pulse: one 33 ns trigger into the transducer load, enabled and ready
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}
.csparam vddc={vdd}

* enabled from the start, so the operating point is the settled, ready state
Ven ens 0 {vdd}
* 33 ns at 50% with 1 ns edges
Vtrig trigs 0 pulse(0 {vdd} 50n 1n 1n 32n 1u)

.control
set num_threads=1
save all i(Vvh) i(Vvss)
tran 10p 150n 0 20p
write limits.raw
* waveforms for the datasheet
wrdata pulse.txt v(trig) v(out)

* levels
let half = vhc/2
let low10 = 0.1*vhc
let high90 = 0.9*vhc
let tmid = vddc/2
meas tran ready_v find v(xdut.ready) at=45n
meas tran t_trig_rise when v(trig)=tmid rise=1
meas tran t_trig_fall when v(trig)=tmid fall=1
meas tran t_out_rise when v(out)=half rise=1
meas tran t_out_fall when v(out)=half fall=1
meas tran t10r when v(out)=low10 rise=1
meas tran t90r when v(out)=high90 rise=1
meas tran t90f when v(out)=high90 fall=1
meas tran t10f when v(out)=low10 fall=1

* edges
let delay_ns = (t_out_rise - t_trig_rise)*1e9
let rise_ns = (t90r - t10r)*1e9
let fall_ns = (t10f - t90f)*1e9
let width_ns = (t_out_fall - t_out_rise)*1e9
let trig_width_ns = (t_trig_fall - t_trig_rise)*1e9

* swing: middle of the pulse against 60 ns after it
let t_middle = (t_out_rise + t_out_fall)/2
let t_after = t_middle + 60n
meas tran v_middle find v(out) at=t_middle
meas tran v_after find v(out) at=t_after
let swing_pct = (v_middle - v_after)/vhc*100

* shoot-through: the smaller of MP's and MN's currents, integrated over the pulse
* MP's current is read in the vh pin and MN's in the vss pin. Each pin also carries the rest of the
* macro's current, so the figure is an upper bound. Each counts only while its device's gate is 0.3 V
* or more into its swing, below either device's threshold at every corner, which leaves out the junction
* charge of out and the predrivers' own edges.
let mp_gate = (v(vh) - v(xdut.pg)) gt 0.3
let mn_gate = v(xdut.ng) gt 0.3
let imp = abs(i(Vvh))*mp_gate
let imn = abs(i(Vvss))*mn_gate
let both = (imp + imn - abs(imp - imn))/2
meas tran q_shoot integ both from=40n to=145n
let shoot_pct = q_shoot/(41p*vhc)*100

* logic rail before and through the pulse
meas tran v5_v find v(xdut.v5) at=45n
meas tran v5_min_v min v(xdut.v5) from=45n to=150n

echo "ready_v = $&ready_v"
echo "v5_v = $&v5_v"
echo "v5_min_v = $&v5_min_v"
echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "width_ns = $&width_ns"
echo "trig_width_ns = $&trig_width_ns"
echo "swing_pct = $&swing_pct"
echo "shoot_pct = $&shoot_pct"
.endc
.end
