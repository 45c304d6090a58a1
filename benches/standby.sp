standby: powered down, trigger low, current of all rails
.include $ROOT/benches/fixture.inc

Ven ens 0 0
Vtrig trigs 0 0

.control
set num_threads=1
tran 1n 3u

* The operating point is the settled state; the transient shows that it stays there.
meas tran i_vdd avg i(Vvdd) from=1u to=3u
meas tran i_vdd5 avg i(Vvdd5) from=1u to=3u
meas tran i_vh avg i(Vvh) from=1u to=3u
meas tran out_max max v(out) from=1u to=3u
let current_na = -(i_vdd + i_vdd5 + i_vh)*1e9
let vdd_na = -i_vdd*1e9
let vdd5_na = -i_vdd5*1e9
let vh_na = -i_vh*1e9
echo "current_na = $&current_na"
echo "vdd_na = $&vdd_na"
echo "vdd5_na = $&vdd5_na"
echo "vh_na = $&vh_na"
echo "out_max_v = $&out_max"
.endc
.end
