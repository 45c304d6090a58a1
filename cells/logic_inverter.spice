* Small inverter for the v5 timing logic
.subckt logic_inverter a y v5 vss
* 2 um: rise and fall matched at a fanout of two
XP y a v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 um: smallest useful pull-down
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
