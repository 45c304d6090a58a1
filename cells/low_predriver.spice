* Low-side predriver, ls_on to MN's gate
.subckt low_predriver ls_on ng v5 vss
* taper of about 4 from a 30 fF input to MN's 0.6 pF plus Miller
XMP1 n1 ls_on v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 n1 ls_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 n2 n1 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3 n3 n2 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=4 ad=8.7 as=8.7 pd=62.3 ps=62.3
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=31.2 ps=31.2

* last stage
* 40 um pull-down: holds ng low against MN's Miller current while the output rises 4 V/ns
XMP4 ng n3 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.6 ps=164.6
XMN4 ng n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
.ends
