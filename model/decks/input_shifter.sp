model deck: input shifter, trigger pin to trig5, into nonoverlap's input
.csparam vddc={vdd}
.csparam v5c={v5}
Vv5 v5s 0 {v5}
Rv5 v5s v5 1
Vvdd vdds 0 {vdd}
Rvdd vdds vdd 1
Vin ins 0 pulse(0 {vdd} 2n 1n 1n 32n 80n)
Rin ins in 50
Xdut in out outb vdd v5 0 input_shifter
* nonoverlap's two input gates and the wire
Xtrig_inv out trig_b v5 0 logic_inverter
Xgate_nand out v5 t_b v5 0 logic_nand2
Cw_out out 0 10f
Cw_outb outb 0 5f
.control
set num_threads=1
tran 5p 70n 0 20p
let in_mid = vddc/2
let out_mid = v5c/2
meas tran trise trig v(in) val=$&in_mid rise=1 targ v(out) val=$&out_mid rise=1
meas tran tfall trig v(in) val=$&in_mid fall=1 targ v(out) val=$&out_mid fall=1
let shift_rise_ns = trise*1e9
let shift_fall_ns = tfall*1e9
echo "shift_rise_ns = $&shift_rise_ns"
echo "shift_fall_ns = $&shift_fall_ns"
.endc
.end
