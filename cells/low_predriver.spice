* Low-side predriver, ls_on to MN's gate
.subckt low_predriver ls_on ng v5 vss
* taper of about 4 from a 30 fF input to MN's 0.6 pF plus Miller
XMP1 n1 ls_on v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.57 as=0.57 pd=4.57 ps=4.57
XMN1 n1 ls_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.285 as=0.285 pd=2.57 ps=2.57
XMP2 n2 n1 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.12 as=2.28 pd=8.56 ps=17.14
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.14 as=1.14 pd=8.57 ps=8.57
XMP3 n3 n2 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=4 ad=4.2 as=6.375 pd=31.12 ps=46.7
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.1 as=4.275 pd=15.56 ps=31.14

* last stage
* 40 um pull-down: holds ng low against MN's Miller current while the output rises 4 V/ns
XMP4 ng n3 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=11.2 as=14.1 pd=82.24 ps=102.82
XMN4 ng n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=5.6 as=8.5 pd=41.12 ps=61.7
.ends
