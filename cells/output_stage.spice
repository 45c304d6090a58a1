* Output pair of the pulser
.subckt output_stage pg ng out vh vss
* 600 um: 10-90% rise near 2.5 ns into 41 pF with 4.0 V of gate drive at ss_hot
XMP out pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=30 ad=174 as=174 pd=1217.4 ps=1217.4
* 240 um: fall matched to the rise with ng at 3.8 V at ss_hot
XMN out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=69.6 as=69.6 pd=487 ps=487
.ends
