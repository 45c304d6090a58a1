* Enable sequencing and wake timer
.subckt control en5 ls_on itimer ready rail_on v5 vss

Xen_inv en5 en_b v5 vss logic_inverter

* rail stays on until the low side is back
Xrail en_b ls_on rail_on v5 vss logic_nand2

* wake timer and ready
Xtimer en5 itimer done v5 vss logic_delay_wake
Xdone_inv done done_b v5 vss logic_inverter
Xready en_b done_b ready v5 vss logic_nor2
.ends
