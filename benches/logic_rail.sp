logic rail: level at light load and under a predriver's load
.csparam vdd5c={vdd5}
Vvdd5 vdd5s 0 {vdd5}
Rvdd5 vdd5s vdd5 1
Xrail vdd5 v5 0 logic_rail

* mean load of a burst: 3 pC every 67 ns
Iload v5 0 pulse(0 1m 2u 1n 1n 2n 66.7n 8)
.control
set num_threads=1
tran 1n 4u
meas tran v5_light avg v(v5) from=1.5u to=2u
meas tran v5_burst min v(v5) from=2u to=2.6u
meas tran ivdd5 avg i(Vvdd5) from=1.5u to=2u
let v5_light_v = v5_light
let v5_burst_min_v = v5_burst
let bleed_na = -ivdd5*1e9
echo "v5_light_v = $&v5_light_v"
echo "v5_burst_min_v = $&v5_burst_min_v"
echo "bleed_na = $&bleed_na"
.endc
.end
