model deck: output pair, MP's and MN's on-current against the output level, and the pair's capacitance
.csparam vhc={vh}
.csparam v5c={v5}
.csparam half={vh/2}
Vvh vh 0 {vh}
Vfl vfl 0 {vh-vrail}
Vpg pg 0 {vh-vrail}
Vng ng 0 0
Vout out 0 dc 0 ac 1
Xout pg ng out vh vfl 0 output_stage
Cw_out out 0 150f

.control
set num_threads=1
* MP and its cascode on, pg at vfl
dc vout 0 $&vhc 0.05
let mp_amps = i(vout)
wrdata mp.txt mp_amps
* MN on, ng at v5
alter vpg dc=$&vhc
alter vng dc=$&v5c
dc vout 0 $&vhc 0.05
let mn_amps = -i(vout)
wrdata mn.txt mn_amps
* both off, at half of vh
alter vng dc=0
alter vout dc=$&half
ac lin 1 1meg 1meg
let c_out = abs(imag(i(vout)))/(2*pi*1e6)
let c_out_pf = c_out*1e12
echo "c_out_pf = $&c_out_pf"
.endc
.end
