model deck: logic rail and floating rail, settled, enabled
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Xlogic vdd5 v5 vh v5 ilogic 0 logic_rail
Xbias v5 irail itimer ilogic v5 0 bias
Xrail vh vfl irail v5 v5 0 floating_rail
* the wake timer's capacitor sits near mid-range
Vtimer itimer 0 1.5
Cvfl vfl 0 50f
.control
set num_threads=1
op
let rail_v = v(vh) - v(vfl)
let v5_v = v(v5)
echo "rail_v = $&rail_v"
echo "v5_v = $&v5_v"
.endc
.end
