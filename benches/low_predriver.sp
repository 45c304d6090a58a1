low predriver driving MN, output discharged from vh
.csparam v5c={vdd5-0.5}
.csparam vhc={vh}
.csparam vddc={vdd}
* bench stand-in for the logic rail
Vv5 v5s 0 {vdd5-0.5}
Rv5 v5s v5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Vls lss 0 pulse({vdd5-0.5} 0 2n 1n 1n 30n 80n)
Rls lss ls_on 50
Xdut ls_on ng v5 0 low_predriver
.include $ROOT/cells/output_stage.spice
* MP held off, the cascode gate at its usual level
Xout vh ng out vh vfl 0 output_stage
Vfl vfl 0 {vh-4.7}
Cl out 0 41p
Rl out 0 5k
.ic v(out)=0
.control
set num_threads=1
tran 5p 80n
let hv = v5c/2
meas tran tng_fall trig v(ls_on) val=hv fall=1 targ v(ng) val=hv fall=1
meas tran tng_rise trig v(ls_on) val=hv rise=1 targ v(ng) val=hv rise=1
let ng_fall_ns = tng_fall*1e9
let ng_rise_ns = tng_rise*1e9
echo "ng_fall_ns = $&ng_fall_ns"
echo "ng_rise_ns = $&ng_rise_ns"
.endc
.end
