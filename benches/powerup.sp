powerup: en and trig low, vh, vdd5 and vdd ramped from zero one after another in the order set by order
.include $ROOT/benches/application.inc

* order: 1 vh vdd5 vdd, 2 vh vdd vdd5, 3 vdd5 vh vdd, 4 vdd5 vdd vh, 5 vdd vh vdd5, 6 vdd vdd5 vh
.param order=3
.param slot_vh={order<=2 ? 0 : (order==3 || order==5 ? 1 : 2)}
.param slot_vdd5={(order==3 || order==4) ? 0 : (order==1 || order==6 ? 1 : 2)}
.param slot_vdd={(order==5 || order==6) ? 0 : (order==2 || order==4 ? 1 : 2)}
.param ramp=10u
.csparam vhc={vh}
.csparam vddc={vdd}

* supplies, each from zero over 10 us in its own slot
Vvdd vdds 0 pwl(0 0 {slot_vdd*ramp+1n} 0 {(slot_vdd+1)*ramp} {vdd})
Vvdd5 vdd5s 0 pwl(0 0 {slot_vdd5*ramp+1n} 0 {(slot_vdd5+1)*ramp} {vdd5})
Vvh vhs 0 pwl(0 0 {slot_vh*ramp+1n} 0 {(slot_vh+1)*ramp} {vh})

Ven ens 0 0
Vtrig trigs 0 0

.control
set num_threads=1
save v(out) v(vh) v(vdd5) v(vdd) i(Vvh) v(xdut.pg) v(xdut.a) v(xdut.vfl) v(xdut.ng) v(xdut.v5)
tran 10n 40u 0 20n

* all three up at 30 us
meas tran out_max max v(out) from=0 to=40u
meas tran i_vh avg i(Vvh) from=36u to=40u
let ivh_ua = -i_vh*1e6
echo "out_max_v = $&out_max"
echo "ivh_ua = $&ivh_ua"
.endc
.end
