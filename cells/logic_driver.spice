* Output inverter for hs_on, hs_off and ls_on
.subckt logic_driver a y v5 vss
* 8 um: drives 50 fF of shifter gate and wire
XP y a v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 um: matched to the pull-up
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
