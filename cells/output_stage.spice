* Output pair of the pulser, MP cascoded
.subckt output_stage pg ng out vh vfl vss
* 900 um: with the cascode in series, 10-90% rise near 2.7 ns into 41 pF with 4.0 V of gate drive at ss_hot
XMP mid pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=45 ad=261 as=261 pd=1826.1 ps=1826.1
* Cascode with its gate at vfl. Powered down, the node between the two settles near vfl, so MP sees
* about vh - vfl from gate to drain and the cascode about vfl. Neither then shows the gate-induced drain
* leakage of a lone MP, which sees the full vh (2.9 uA at ff_hot for 600 um).
* 900 um: same as MP
XMC out vfl mid vh sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=45 ad=261 as=261 pd=1826.1 ps=1826.1
* 240 um: fall matched to the rise with ng at 3.8 V at ss_hot
XMN out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=69.6 as=69.6 pd=487 ps=487
.ends
