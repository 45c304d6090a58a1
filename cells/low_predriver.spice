* Low-side predriver, ls_on to MN's gate
.subckt low_predriver ls_on ng v5 vss
* taper of about 4 from a 30 fF input to MN's 0.6 pF plus Miller
XMP1 n1 ls_on v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
XMN1 n1 ls_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMP2 n2 n1 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=1.2 as=2.4 pd=8.6 ps=17.2
XMN2 n2 n1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.2 as=1.2 pd=8.6 ps=8.6
XMP3 n3 n2 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=4 ad=4.5 as=6.75 pd=31.2 ps=46.8
XMN3 n3 n2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=2.25 as=4.5 pd=15.6 ps=31.2

* last stage
* 40 um pull-down: holds ng low against MN's Miller current while the output rises 4 V/ns
XMP4 ng n3 v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=12 as=15 pd=82.4 ps=103
XMN4 ng n3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=6 as=9 pd=41.2 ps=61.8
.ends
