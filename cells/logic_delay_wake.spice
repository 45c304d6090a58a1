* Wake timer: resistor and bias current share one capacitor
.subckt logic_delay_wake start itimer done v5 vss
* start inverter
* 2 um: ordinary gate
XPI start_b start v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: ordinary gate
XNI start_b start vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* timing capacitor
* The resistor carries most of the charge and itimer the rest. With the bias current alone,
* its 0.7 to 1.3 uA spread would already fill the whole 0.8 to 1.5 us window.
* 2 um: on-resistance negligible against the resistor
XPC charge start_b v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 740 um, about 740 kOhm: ready 1.02 us after en5 at tt with 1 uA
XR charge itimer vss sky130_fd_pr__res_high_po w=0.35 l=740
* 2 um: empties the capacitor in well under 100 ns
XNC itimer start_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 34 x 20 um, 1.9 pF. A MOS capacitor keeps its value over corners, unlike the MIM
XC vss itimer vss vss sky130_fd_pr__nfet_g5v0d10v5 w=34 l=20 nf=1 ad=9.86 as=9.86 pd=68.58 ps=68.58

* threshold
Xtrigger itimer done_b v5 vss logic_schmitt
Xsquare done_b done v5 vss logic_inverter
.ends
