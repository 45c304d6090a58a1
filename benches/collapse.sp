collapse: the floating rail pulled up to vh through 1 Mohm in power-down, then wake-up and a trigger
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}

* A node named as the macro's inner net joins it in ngspice's flat netlist. Against the sink's leakage
* the pull brings vfl to within about 1 V of vh (rail_at_wake_v). Starting vfl at vh instead would leave
* the shifter's latch in an arbitrary state that no slow drift can reach; the wake bench starts there.
Rpull xdut.vfl vh 1meg

Ven ens 0 pwl(0 0 50u 0 50.001u {vdd})
Vtrig trigs 0 pulse(0 {vdd} 52.5u 1n 1n 32n 1)

.control
set num_threads=1
tran 1n 52.7u 0 5n
write limits.raw

* MP's gate in power-down, and the output until the trigger
let mp_vsg = v(vh) - v(xdut.pg)
meas tran mp_vsg_max_v max mp_vsg from=1u to=50u
meas tran out_max_v max v(out) from=0 to=52.5u
meas tran rail_end find v(xdut.vfl) at=50u
let rail_at_wake_v = vhc - rail_end
echo "rail_at_wake_v = $&rail_at_wake_v"
meas tran pulse_peak_v max v(out) from=52.5u to=52.6u
.endc
.end
