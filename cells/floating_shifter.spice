* Floating-rail level shifter, v5 pulses to a vh-referred latch
.subckt floating_shifter hs_on hs_off a vh vfl vss

* set side
* 3 um: pg still falls within 0.5 ns of hs_on at ss_hot. A faster fall of a kicks the first
* predriver stage below vfl.
XMNA foot_a hs_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
* Gate at vfl, so a stops one threshold above vfl and tracks it. The well is tied to a to keep the
* body effect out of that threshold and the first predriver stage nearly off.
* 6 um: passes the set current with the gate only 1 to 2 V below a near the end of the edge
XMCA a vfl foot_a a sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.8 as=1.8 pd=12.6 ps=12.6

* reset side, matched to the set side
* 3 um: same as XMNA, so both branches lay out alike
XMNB foot_b hs_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
* 6 um: same as XMCA
XMCB b vfl foot_b b sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.8 as=1.8 pd=12.6 ps=12.6

* direct reset
* While the rail wakes from vfl at vh, hs_off is held but XMCB keeps b a threshold above vfl, so the
* latch could not be reset before the predriver began to read a. This long device pulls b down
* whatever vfl does, against the diode load, so b sits 4.3 to 5.1 V below vh and XMXA lifts a.
* 0.42/20 um: 7 to 12 uA, little enough that b stays within 5.1 V of vh at ff_hot
XMNR b hs_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44

* diode loads
* 0.42/4 um: sets the static current from vh while hs_on is high to tens of uA
XMDA a a vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
* 0.42/4 um: same as XMDA
XMDB b b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44

* pull-ups gated by vfl
* Without them the latch also holds `a` low at rest, at a threshold below vh, which the first predriver
* stage reads as low: powered down, that state turned MP on against MN (63 mA at ff_hot). With these,
* `a` is low only while hs_on pulls it down.
* 0.42/20 um: about 4 uA against the 3 um pull-down while hs_on is high
XMUA a vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
* 0.42/20 um: same as XMUA
XMUB b vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44

* power-up preset
* vh can come up before v5 with vfl carried up beside it by the rail's reservoir, so that nothing drives
* the latch. a, which carries the first predriver stage, then lags b and the latch settles with a a
* threshold below vh. When vfl later sags, the predriver reads that as low and MP conducts against MN.
* These two capacitors make b lag instead, and hold a against vfl falling from vh in power-down.
* 2.5 x 2.5 um MIM, about 14 fF
XCB b vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
* 3 x 3 um MIM, about 20 fF
XCA a vh sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* cross-coupled pair
* 2 um: restores a to vh within 1 ns once b is pulled down
XMXA a b vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* 2 um: same as XMXA, and weak enough for the reset pull-down to win at ss_cold
XMXB b a vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
.ends
