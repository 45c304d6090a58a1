stress: a burst, mode changes with the trigger low and high, cut-short pulses and a short trigger
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}
.csparam vddc={vdd}

* trigger events (ns): 8 pulses of 33 at 15 MHz from 100; 1.5 at 800; 33 at 1000 (en falls at 1016);
* high from 1300 to 3000 across power-down and wake-up; 33 at 3200; 3, 5 and 7.5 at 5400, 5600, 5800;
* 33 at 6000 (en falls 3 ns after it rises)
Vtrig trigs 0 pwl(
+ 0 0 100n 0 101n {vdd} 133n {vdd} 134n 0
+ 166.667n 0 167.667n {vdd} 199.667n {vdd} 200.667n 0
+ 233.333n 0 234.333n {vdd} 266.333n {vdd} 267.333n 0
+ 300n 0 301n {vdd} 333n {vdd} 334n 0
+ 366.667n 0 367.667n {vdd} 399.667n {vdd} 400.667n 0
+ 433.333n 0 434.333n {vdd} 466.333n {vdd} 467.333n 0
+ 500n 0 501n {vdd} 533n {vdd} 534n 0
+ 566.667n 0 567.667n {vdd} 599.667n {vdd} 600.667n 0
+ 800n 0 801n {vdd} 801.5n {vdd} 802.5n 0
+ 1000n 0 1001n {vdd} 1033n {vdd} 1034n 0
+ 1300n 0 1301n {vdd} 3000n {vdd} 3001n 0
+ 3200n 0 3201n {vdd} 3233n {vdd} 3234n 0
+ 5400n 0 5401n {vdd} 5403n {vdd} 5404n 0
+ 5600n 0 5601n {vdd} 5605n {vdd} 5606n 0
+ 5800n 0 5801n {vdd} 5807.5n {vdd} 5808.5n 0
+ 6000n 0 6001n {vdd} 6033n {vdd} 6034n 0)

* enable: down mid-pulse at 1016, up with the trigger high at 1500, down and up with it low at 3400 and 3600,
* down 3 ns into the last pulse
Ven ens 0 pwl(0 {vdd} 1016n {vdd} 1017n 0 1500n 0 1501n {vdd} 3400n {vdd} 3401n 0 3600n 0 3601n {vdd}
+ 6003.5n {vdd} 6004.5n 0)

.control
set num_threads=1
save all i(Vvh) i(Vvss)
tran 50p 6.3u 0 0.2n
write limits.raw

let half = vhc/2
let tmid = vddc/2
let charge = 41p*vhc

* floating rail while enabled
let rail = v(vh) - v(xdut.vfl)
meas tran rail_min min rail from=50n to=1000n
meas tran rail_max max rail from=50n to=1000n
meas tran rail_min_cut min rail from=5300n to=6000n
meas tran rail_max_cut max rail from=5300n to=6000n
if rail_min_cut < rail_min
  let rail_min = rail_min_cut
end
if rail_max_cut > rail_max
  let rail_max = rail_max_cut
end

* eighth pulse of the burst
meas tran t_last_trig when v(trig)=tmid rise=8
meas tran t_last_out when v(out)=half rise=8
let last_delay_ns = (t_last_out - t_last_trig)*1e9

* shoot-through, pulse by pulse
* MP's current is read in the vh pin and MN's in the vss pin. Each pin also carries the rest of the
* macro's current, so the figure is an upper bound. Each counts only while its device's gate is 0.3 V
* or more into its swing, below either device's threshold at every corner, which leaves out the junction
* charge of out and the predrivers' own edges.
let mp_gate = (v(vh) - v(xdut.pg)) gt 0.3
let mn_gate = v(xdut.ng) gt 0.3
let imp = abs(i(Vvh))*mp_gate
let imn = abs(i(Vvss))*mn_gate
let both = (imp + imn - abs(imp - imn))/2
meas tran q_last integ both from=566n to=633n
let last_shoot_pct = q_last/charge*100

* cut-short pulses: en falling mid-pulse, 3, 5 and 7.5 ns triggers, en falling 3 ns in
let cut_worst = 0
foreach window 1000n 5400n 5600n 5800n 6000n
  let t_from = $window
  let t_to = t_from + 150n
  meas tran q_cut integ both from=$&t_from to=$&t_to
  if q_cut > cut_worst
    let cut_worst = q_cut
  end
end
let cut_shoot_pct = cut_worst/charge*100

* short trigger
meas tran runt_v max v(out) from=800n to=1000n

* no trigger applied, or none since ready rose, each window from the end of a turn-off (output below 1% of
* vh, a few ns after the 10% point):
* after the burst to the short trigger at 800 ns, after the pulse cut by en at 1016 ns to the trigger at
* 3200 ns, and after that pulse, across the power-down at 3400 ns, to the trigger at 5400 ns
let low1 = 0.01*vhc
meas tran t_off1 when v(out)=low1 fall=1 from=600n to=800n
meas tran t_off2 when v(out)=low1 fall=1 from=1000n to=1300n
meas tran t_off3 when v(out)=low1 fall=1 from=3200n to=3400n
meas tran g1 max v(out) from=$&t_off1 to=800n
meas tran g2 max v(out) from=$&t_off2 to=3200n
meas tran g3 max v(out) from=$&t_off3 to=5400n
let glitch_v = g1
if g2 > glitch_v
  let glitch_v = g2
end
if g3 > glitch_v
  let glitch_v = g3
end

echo "rail_min_v = $&rail_min"
echo "rail_max_v = $&rail_max"
echo "last_delay_ns = $&last_delay_ns"
echo "last_shoot_pct = $&last_shoot_pct"
echo "cut_shoot_pct = $&cut_shoot_pct"
echo "runt_v = $&runt_v"
echo "glitch_v = $&glitch_v"
.endc
.end
