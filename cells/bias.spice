* Switched bias currents for the floating rail and the wake timer
.subckt bias rail_on irail itimer ilogic v5 vss

* start stack
* 1.7 mm: about 1.5 uA from rail_on into two gate drops, off with rail_on
XR1 rail_on top vss sky130_fd_pr__res_high_po w=0.35 l=1700
* 2/2: two gate drops near 2 V at 1.5 uA
XMD1 top top mid mid sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2/2: matches XMD1
XMD2 mid mid vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate-drop current
* The reference current is one gate drop over XR2, so it moves little with v5, which spans 3.8 to 5.2 V.
* 8/2: runs at lower density than the stack, so about 1.1 V is left across XR2
XMF pgate top rs rs sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 600 um: 2 uA
XR2 rs vss vss sky130_fd_pr__res_high_po w=0.35 l=600

* pmos mirror
* 4/4: input of the mirror, 2 uA, long to keep the outputs flat over their drain swing
XMP0 pgate pgate v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/0.5: holds the mirror off while rail_on is low
XMPU pgate rail_on v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2/4: half of the input, 1 uA into the timer capacitor, saturated up to 3 V at v5 = 3.8 V
XMP1 itimer pgate v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/4: 2 uA into the nmos mirror
XMP2 ngate pgate v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos mirror
* 2/2: input, 2 uA
XMN0 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 4/2: twice the input, 4 uA for the floating rail's string; its drain can reach vh in power-down
XMN1 irail ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1/8: an eighth of the input on paper, about 0.2 uA with its drain held near 4 V, for the logic rail's string
XMN2 ilogic ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
