wake: enable rises after a power-down, with a trigger every 100 ns
.include $ROOT/benches/fixture.inc
.csparam vhc={vh}
.csparam vddc={vdd}

* vh less the floating rail at the start: 0 is a rail that drifted up to vh in a long sleep
* With vfl at vh the shifter's latch has no supply, so it starts in its worst state, a a volt below vh
* and b at vh, which the hold of hs_off must reset before the predriver reads a. With the rail low the
* keeper holds a at vh.
.param vfl_drop=0
.param a_start={vfl_drop > 0 ? vh : vh-1}
.ic v(xdut.vfl)={vh-vfl_drop} v(xdut.a)={a_start} v(xdut.xfs.b)={vh}

* en falls at t_off and rises again at t_on in the last case, a short power-down after running
.param t_off=10u t_on=11u
Ven ens 0 pwl(0 0 99.5n 0 100.5n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
Vtrig trigs 0 pulse(0 {vdd} 150n 1n 1n 32n 100n)

.control
set num_threads=1
let half = vhc/2
let full = 0.95*vhc
let t_en = 100n
let wake_worst = 0
let early_worst = 0
let v5_worst = 10
let v5_top = 0
let cases = 0
let found = 0

* both ends of the floating rail's power-down range
foreach drop 0 5.4
  alterparam vfl_drop = $drop
  reset
  tran 0.1n 3.2u 0 2n
  let cases = cases + 1
  let wake = -1
  let k = 0
  let t_good = 3.2u
  while k < 30
    let t_start = 150.5n + k*100n
    let t_stop = t_start + 60n
    meas tran v_peak max v(out) from=$&t_start to=$&t_stop
    if v_peak >= full
      meas tran t_cross when v(out)=half rise=1 from=$&t_start to=$&t_stop
      let t_check = t_cross + 16n
      meas tran v_check find v(out) at=$&t_check
      let delay = t_cross - t_start
      if delay <= 20n & v_check >= full
        let wake = t_cross - t_en
        let t_good = t_start
        break
      end
    end
    let k = k + 1
  end

* everything from enable up to the trigger of the first good pulse
  meas tran early max v(out) from=$&t_en to=$&t_good
  if wake < 0
    echo "no pulse met the delay row and full swing with vh - vfl starting at $drop V"
  else
    let wake_us = wake*1e6
    echo "vh - vfl at $drop V: first good pulse after $&wake_us us"
    let found = found + 1
    if wake > wake_worst
      let wake_worst = wake
    end
  end
  if early > early_worst
    let early_worst = early
  end

* Logic rail through the pulses that follow ready. Before ready v5 rests on the power-down diode, which
* sits below 3.8 V at ss with vdd5 at 4.5 V, and nothing switches.
  meas tran t_ready when v(xdut.ready)=2 rise=1 from=$&t_en to=3.2u
  meas tran v5_low min v(xdut.v5) from=$&t_ready to=3.2u
  meas tran v5_high max v(xdut.v5) from=$&t_en to=3.2u
  if v5_low < v5_worst
    let v5_worst = v5_low
  end
  if v5_high > v5_top
    let v5_top = v5_high
  end
end

* Short power-down while pulsing, then a wake-up with the logic rail's reference wherever the power-down
* left it. A 1:16 mirror from a floating reference node once lifted v5 to vdd5 here at ff_cold.
alterparam vfl_drop = 0
alterparam t_off = 1.6u
alterparam t_on = 2.1u
reset
tran 0.1n 4u 0 2n
meas tran t_ready when v(xdut.ready)=2 rise=2 from=100n to=4u
meas tran v5_low min v(xdut.v5) from=$&t_ready to=4u
meas tran v5_high max v(xdut.v5) from=2.1u to=4u
if v5_low < v5_worst
  let v5_worst = v5_low
end
if v5_high > v5_top
  let v5_top = v5_high
end

* a case with no good pulse leaves wake_us unprinted, so the row fails
if found = cases
  let wake_us = wake_worst*1e6
  echo "wake_us = $&wake_us"
end
echo "early_max_v = $&early_worst"
echo "v5_min_v = $&v5_worst"
echo "v5_max_v = $&v5_top"
.endc
.end
