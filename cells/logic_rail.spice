* Internal 5 V logic rail, a diode drop below vdd5
.subckt logic_rail vdd5 v5 vss
* 100 um: holds the drop near 0.7 V at ss_hot for the predriver's mean current in a burst
XMD vdd5 vdd5 v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* bleed stack
* three diodes of 40 um length (two 20 um halves each, the kit's longest bin) hold the bleed near 150 nA at ff_hot
XMB1 v5 v5 m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 m1 v5 b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 b1 b1 m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4 m2 b1 b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5 b2 b2 m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 m3 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
* 2 x 60 pF of gate: carries the low predriver's 3 pC an edge with about 25 mV of droop
XMC vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=50 ad=290 as=290 pd=2029 ps=2029
XMC2 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=20 nf=50 ad=290 as=290 pd=2029 ps=2029
* 12 x 1.8 pF of MIM over the gate capacitors
XC1 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 v5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
