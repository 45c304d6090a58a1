idle: enabled and ready, no trigger, current of all rails
.include $ROOT/benches/fixture.inc

Ven ens 0 {vdd}
Vtrig trigs 0 0

.control
set num_threads=1
tran 1n 3u

* The operating point is the settled state; the transient shows that it stays there.
meas tran i_vdd avg i(Vvdd) from=1u to=3u
meas tran i_vdd5 avg i(Vvdd5) from=1u to=3u
meas tran i_vh avg i(Vvh) from=1u to=3u
meas tran out_max max v(out) from=1u to=3u
meas tran v5_v avg v(xdut.v5) from=1u to=3u
let current_ua = -(i_vdd + i_vdd5 + i_vh)*1e6
let vdd_ua = -i_vdd*1e6
let vdd5_ua = -i_vdd5*1e6
let vh_ua = -i_vh*1e6
echo "current_ua = $&current_ua"
echo "vdd_ua = $&vdd_ua"
echo "vdd5_ua = $&vdd5_ua"
echo "vh_ua = $&vh_ua"
echo "out_max_v = $&out_max"
echo "v5_v = $&v5_v"
.endc
.end
