* Floating rail a gate swing below vh, for the high-side gate
.subckt floating_rail vh vfl irail rail_on v5 vss

* reference string
* 1/8: long channel, its drop rises with temperature and offsets the short devices
XPT1 s1 s1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1.5: trims vh - vfl to about 4.75 V
XPT2 vrefn vrefn s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16/1: four times the source follower, which lowers its share of the quiescent current
XDN vrefn vrefn vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 30/0.5: a twentieth of the sink, sets about 10 uA in the followers at tt
XDP irail irail vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16

* push-pull follower
* 4/1: sources well over 100 uA when vfl starts 5.4 V below vh
XMNF vh vrefn vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 600/0.5: subthreshold at the quiescent current, and its gate still slews in 0.5 us at wake-up
XMPF vss irail vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=24 ad=174 as=174 pd=1213.9 ps=1213.9

* sink gate clamp
* With irail off this resistor holds the sink's gate at vfl. With irail on it caps the sink's
* source-gate voltage near irail times 1 MOhm, about 4 V, which protects the sink when vfl wakes up at vh.
XRG irail vfl vss sky130_fd_pr__res_high_po w=0.35 l=1000

* power-down clamp
* six 1/1 diodes: leakage only up to 5.1 V, and they stop vfl sagging past vh - 5.4 V
XCL1 c1 c1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 c2 c2 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL3 c3 c3 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL4 c4 c4 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL5 c5 c5 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL6 vfl vfl c5 c5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reservoir
* 32000 um2 pmos gate capacitor in the vh n-well, gate at vfl: about 90 pF in inversion
XMC vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1600 l=20 nf=80 ad=464 as=464 pd=3246.4 ps=3246.4
* 36 x 1.8 pF of MIM over the gate capacitor, which brings the total past 150 pF
XC1 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC26 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC27 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC28 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC29 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC30 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC31 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC32 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC33 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC34 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC35 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC36 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
