model deck: low predriver, ls_on to ng into MN, which discharges the output from near vh
.csparam v5c={v5}
Vv5 v5s 0 {v5}
Rv5 v5s v5 1
Vvh vhs 0 {vh}
Rvh vhs vh 1
Vfl vfl 0 {vh-vrail}
* MN stays off until ls_on rises, and the output decays only slowly through the load from vh
Vls lss 0 pulse(0 {v5} 10n 1n 1n 30n 80n)
Rls lss ls_on 50
Xdut ls_on ng v5 0 low_predriver

* MN on ng with MP held off, and the pulser's wire
Xout vh ng out vh vfl 0 output_stage
Cload out 0 41p
Rload out 0 5k
Cw_ng ng 0 40f
.ic v(out)={vh}

.control
set num_threads=1
* The step ceiling is needed: without it gear integration crawled at MN's turn-on at ff, 35 C. The other decks carry it too.
tran 5p 40n 0 20p
let mid = v5c/2
meas tran rise trig v(ls_on) val=$&mid rise=1 targ v(ng) val=$&mid rise=1
let ng_rise_ns = rise*1e9
echo "ng_rise_ns = $&ng_rise_ns"
.endc
.end
