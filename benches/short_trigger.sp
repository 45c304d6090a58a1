short_trigger: single triggers swept across the shortest width that passes, enabled and ready
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}
.csparam vddc={vdd}

* 25 triggers 60 ns apart from 50 ns, first to first + 24 steps wide at 50% (ns), 1 ns edges
* A finer look at one corner, for example: --at first=1.95 --at step=0.005 --at cap=0.05
.param first=1.6 step=0.05 cap=0.2
.csparam first={first}
.csparam step={step}
.csparam cap={cap}

Ven ens 0 {vdd}
Vtrig trigs 0 pwl(0 0
+ 50n 0 51n {vdd} {50n+(first+0*step)*1n} {vdd} {51n+(first+0*step)*1n} 0
+ 110n 0 111n {vdd} {110n+(first+1*step)*1n} {vdd} {111n+(first+1*step)*1n} 0
+ 170n 0 171n {vdd} {170n+(first+2*step)*1n} {vdd} {171n+(first+2*step)*1n} 0
+ 230n 0 231n {vdd} {230n+(first+3*step)*1n} {vdd} {231n+(first+3*step)*1n} 0
+ 290n 0 291n {vdd} {290n+(first+4*step)*1n} {vdd} {291n+(first+4*step)*1n} 0
+ 350n 0 351n {vdd} {350n+(first+5*step)*1n} {vdd} {351n+(first+5*step)*1n} 0
+ 410n 0 411n {vdd} {410n+(first+6*step)*1n} {vdd} {411n+(first+6*step)*1n} 0
+ 470n 0 471n {vdd} {470n+(first+7*step)*1n} {vdd} {471n+(first+7*step)*1n} 0
+ 530n 0 531n {vdd} {530n+(first+8*step)*1n} {vdd} {531n+(first+8*step)*1n} 0
+ 590n 0 591n {vdd} {590n+(first+9*step)*1n} {vdd} {591n+(first+9*step)*1n} 0
+ 650n 0 651n {vdd} {650n+(first+10*step)*1n} {vdd} {651n+(first+10*step)*1n} 0
+ 710n 0 711n {vdd} {710n+(first+11*step)*1n} {vdd} {711n+(first+11*step)*1n} 0
+ 770n 0 771n {vdd} {770n+(first+12*step)*1n} {vdd} {771n+(first+12*step)*1n} 0
+ 830n 0 831n {vdd} {830n+(first+13*step)*1n} {vdd} {831n+(first+13*step)*1n} 0
+ 890n 0 891n {vdd} {890n+(first+14*step)*1n} {vdd} {891n+(first+14*step)*1n} 0
+ 950n 0 951n {vdd} {950n+(first+15*step)*1n} {vdd} {951n+(first+15*step)*1n} 0
+ 1010n 0 1011n {vdd} {1010n+(first+16*step)*1n} {vdd} {1011n+(first+16*step)*1n} 0
+ 1070n 0 1071n {vdd} {1070n+(first+17*step)*1n} {vdd} {1071n+(first+17*step)*1n} 0
+ 1130n 0 1131n {vdd} {1130n+(first+18*step)*1n} {vdd} {1131n+(first+18*step)*1n} 0
+ 1190n 0 1191n {vdd} {1190n+(first+19*step)*1n} {vdd} {1191n+(first+19*step)*1n} 0
+ 1250n 0 1251n {vdd} {1250n+(first+20*step)*1n} {vdd} {1251n+(first+20*step)*1n} 0
+ 1310n 0 1311n {vdd} {1310n+(first+21*step)*1n} {vdd} {1311n+(first+21*step)*1n} 0
+ 1370n 0 1371n {vdd} {1370n+(first+22*step)*1n} {vdd} {1371n+(first+22*step)*1n} 0
+ 1430n 0 1431n {vdd} {1430n+(first+23*step)*1n} {vdd} {1431n+(first+23*step)*1n} 0
+ 1490n 0 1491n {vdd} {1490n+(first+24*step)*1n} {vdd} {1491n+(first+24*step)*1n} 0)

.control
set num_threads=1
save v(trig) v(out) v(vh) v(xdut.pg) v(xdut.ng) i(Vvh) i(Vvss)
let tmax = cap*1n
tran 10p 1.55u 0 $&tmax

let half = vhc/2
let charge = 41p*vhc

* shoot-through as in the pulse bench, an upper bound from the vh and vss pins
let mp_gate = (v(vh) - v(xdut.pg)) gt 0.3
let mn_gate = v(xdut.ng) gt 0.3
let imp = abs(i(Vvh))*mp_gate
let imn = abs(i(Vvss))*mn_gate
let both = (imp + imn - abs(imp - imn))/2

* each trigger from just before its start to the next one
let worst = -1
let worst_width = 0
let shortest = 0
let first_passes = 0
let last_passes = 0
let k = 0
while k < 25
  let width_ns = first + k*step
  let t_from = 45n + k*60n
  let t_to = t_from + 60n
  meas tran q_window integ both from=$&t_from to=$&t_to
  meas tran out_peak max v(out) from=$&t_from to=$&t_to
  let pct = q_window/charge*100
  echo "trigger $&width_ns ns: out peak $&out_peak V, shoot-through $&pct %"
  if q_window > worst
    let worst = q_window
    let worst_width = width_ns
  end
  if out_peak > half
    if shortest = 0
      let shortest = width_ns
    end
    if k = 0
      let first_passes = 1
    end
    if k = 24
      let last_passes = 1
    end
  end
  let k = k + 1
end

* The figures mean nothing unless the sweep brackets the shortest trigger that passes.
if first_passes = 0 & last_passes = 1
  let shoot_pct = worst/charge*100
  echo "shortest_pass_ns = $&shortest"
  echo "worst_width_ns = $&worst_width"
  echo "shoot_pct = $&shoot_pct"
else
  echo "short_trigger: the sweep does not bracket the shortest trigger that passes"
end
.endc
.end
