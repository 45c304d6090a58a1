floating rail: capacitance between vh and vfl at 1 MHz
.csparam vhc={vh}
Vh vh 0 {vh}
Vfl vfl 0 dc {vh-4.7} ac 1
* powered down with irail at vfl, so the followers and the excess sink are off and only the reservoir and
* the devices' own capacitance count
Xr vh vfl vfl 0 0 0 floating_rail
.control
set num_threads=1
ac lin 1 1meg 1meg
let c_pf = abs(imag(i(Vfl)))/(2*pi*1e6)*1e12
echo "c_pf = $&c_pf"
.endc
.end
