package: one 33 ns pulse with every pin through its bond wire and the package's decoupling
.include $ROOT/cells/pulser.spice
.csparam vhc={vh}
.csparam vddc={vdd}

* supplies, decoupled on the package side of their bond wires
Vvdd vdds 0 {vdd}
Vvdd5 vdd5s 0 {vdd5}
Vvh vhs 0 {vh}
Rvdd vdds vddp 1
Rvdd5 vdd5s vdd5p 1
Rvh vhs vhp 1
* 100 nF each, with 50 mOhm of series resistance and ldecap of mounting inductance
.param ldecap=0.1n
Cvdd vddp cvdd 100n
Rcvdd cvdd lcvdd 0.05
Lcvdd lcvdd 0 {ldecap}
Cvdd5 vdd5p cvdd5 100n
Rcvdd5 cvdd5 lcvdd5 0.05
Lcvdd5 lcvdd5 0 {ldecap}
Cvh vhp cvh 100n
Rcvh cvh lcvh 0.05
Lcvh lcvh 0 {ldecap}

* bond wires: lpower on vh, vss and out, 2 nH on the other pins, each with 0.1 Ohm
.param lpower=0.1n
Lvdd vddp vddw 2n
Rwvdd vddw vdd 0.1
Lvdd5 vdd5p vdd5w 2n
Rwvdd5 vdd5w vdd5 0.1
Lvh vhp vhw {lpower}
Rwvh vhw vh 0.1
Lvss vss vssw {lpower}
Rwvss vssw 0 0.1
Lout out outw {lpower}
Rwout outw element 0.1
Len ens enw 2n
Ren enw en 50
Ltrig trigs trigw 2n
Rtrig trigw trig 50

Ven ens 0 {vdd}
Vtrig trigs 0 pulse(0 {vdd} 50n 1n 1n 32n 1u)
Xdut trig en out vdd vdd5 vh vss pulser

* the element on the package side, the bond pad on the die side
Cload element 0 40p
Rload element 0 5k
Cbond out vss 1p

.control
set num_threads=1
tran 10p 150n 0 20p
write limits.raw

let half = vhc/2
let low10 = 0.1*vhc
let high90 = 0.9*vhc
let tmid = vddc/2
meas tran t_trig_rise when v(trigs)=tmid rise=1
meas tran t_out_rise when v(element)=half rise=1
meas tran t_out_fall when v(element)=half fall=1
meas tran t10r when v(element)=low10 rise=1
meas tran t90r when v(element)=high90 rise=1
meas tran t90f when v(element)=high90 fall=1
meas tran t10f when v(element)=low10 fall=1
let delay_ns = (t_out_rise - t_trig_rise)*1e9
let rise_ns = (t90r - t10r)*1e9
let fall_ns = (t10f - t90f)*1e9
let width_ns = (t_out_fall - t_out_rise)*1e9
let t_middle = (t_out_rise + t_out_fall)/2
meas tran v_middle find v(element) at=t_middle
let swing_pct = v_middle/vhc*100

* bounce on the die's own supplies and the element's overshoot
let vh_die = v(vh) - v(vss)
meas tran vh_die_max_v max vh_die from=45n to=150n
meas tran vh_die_min_v min vh_die from=45n to=150n
meas tran vss_bounce_max_v max v(vss) from=45n to=150n
meas tran vss_bounce_min_v min v(vss) from=45n to=150n
meas tran element_max_v max v(element) from=45n to=150n
meas tran element_min_v min v(element) from=45n to=150n
let v5_die = v(xdut.v5) - v(vss)
meas tran v5_min_v min v5_die from=45n to=150n

echo "delay_ns = $&delay_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "width_ns = $&width_ns"
echo "swing_pct = $&swing_pct"
.endc
.end
