* Output pair of the pulser, MP cascoded
.subckt output_stage pg ng out vh vfl vss
* 900 um: with the cascode in series, 10-90% rise near 2.7 ns into 41 pF with 4.0 V of gate drive at ss_hot
XMP mid pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=45 ad=261 as=261 pd=1826.1 ps=1826.1
* Cascode with its gate at vfl. Powered down, it keeps MP's gate-drain voltage near 4 V and its own near
* vh - vfl, so neither shows gate-induced drain leakage (2.9 uA at ff_hot for a lone 600 um MP).
* 900 um: same as MP
XMC out vfl mid vh sky130_fd_pr__pfet_g5v0d10v5 w=900 l=0.5 nf=45 ad=261 as=261 pd=1826.1 ps=1826.1
* 240 um: fall matched to the rise with ng at 3.8 V at ss_hot
XMN out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=69.6 as=69.6 pd=487 ps=487
.ends
