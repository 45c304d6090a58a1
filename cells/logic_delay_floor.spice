* Rising-edge delay for the ls_on floor
.subckt logic_delay_floor in out v5 vss
* input inverter
* 2 um: ordinary gate
XPI in_b in v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: ordinary gate
XNI in_b in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow rise, fast reset
* 2 um: on-resistance small against the resistor
XPC charge in_b v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10 um: floor of 1 ns at tt
XR charge ramp vss sky130_fd_pr__res_high_po w=0.35 l=10
* 2 um: clears the ramp within a gate delay
XNC ramp in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4 x 4 um: 45 fF
XC vss ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* squaring
* 1 um: light load on the ramp
XPS sharp_b ramp v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNS sharp_b ramp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 um: holds out against the stack of the gate it drives, whose edges kicked out 0.15 V past v5 at 2 um
XPO out sharp_b v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 um: the same below ground
XNO out sharp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
