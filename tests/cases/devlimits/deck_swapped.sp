two-device case for the device-limit measurement
.include swapped.spice
Vh vh 0 10
Vin in 0 0
X1 in out vh 0 pair
.control
tran 1n 10n
.endc
.end
