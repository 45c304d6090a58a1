input shifter: delay of each edge into the next stage's load
.csparam vddc={vdd}
.csparam v5c={vdd5-0.5}
* bench stand-in for the logic rail
Vv5 v5s 0 {vdd5-0.5}
Rv5 v5s v5 1
Vvdd vdds 0 {vdd}
Rvdd vdds vdd 1
Vin ins 0 pulse(0 {vdd} 2n 1n 1n 33n 80n)
Rin ins in 50
Xdut in out outb vdd v5 0 input_shifter
* nonoverlap's input gates and wire
Cout out 0 60f
Coutb outb 0 30f
.control
set num_threads=1
tran 5p 80n
let hin = vddc/2
let hout = v5c/2
meas tran trise trig v(in) val=hin rise=1 targ v(out) val=hout rise=1
meas tran tfall trig v(in) val=hin fall=1 targ v(out) val=hout fall=1
meas tran iavg avg i(Vv5) from=60n to=78n
let rise_ns = trise*1e9
let fall_ns = tfall*1e9
let static_na = -iavg*1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "static_na = $&static_na"
.endc
.end
