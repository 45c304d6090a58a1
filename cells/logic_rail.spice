* Internal 5 V logic rail from vdd5: a diode for power-down, and while enabled a follower whose gate sits
* a replica's gate-source voltage above a ground-referenced diode string
.subckt logic_rail vdd5 v5 vh rail_on ibias vss

* pass devices
* 2/4: drops 0.6 V or more at the bleed's current at ff_hot, so the power-down level stays under 5.0 V
XMD vdd5 vdd5 v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 400 um: about 10 nA/um at the macro's idle load, and passes a 15 MHz burst's 250 uA a few tenths lower
XMF vdd5 g v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=60 as=63 pd=412 ps=432.6

* gate current
* 1:4 mirror from vh of the bias block's 0.2 uA into the string
* 6 um long: short enough that h charges within a few hundred nanoseconds at wake-up, long enough that
* the ratio holds over vh
XPH1 h h vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPH2 gs h vh vh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=6 nf=4 ad=0.58 as=1.16 pd=5.16 ps=10.32
* The cascode keeps the bias block's output near 4 V, where its current holds still. With its drain near
* vh the bias output gave twice the current. Its gate is on v5, not rail_on, so that ibias rests near its
* working level in power-down: switched, ibias rested at ground, took a share of h's charge at wake-up, and
* the mirror's surge lifted v5 to vdd5 (collapse bench, ff_cold).
XCS h v5 ibias vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate buffer
* The follower's gate is driven by a second follower, so it charges at wake-up and holds through a
* burst although the string carries only 1 uA.
* 4 um: about 50 nA/um, the density of its replica
XBF vh gs g vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.42/8 on the string's bottom diode: the buffer's load, about a fifth of the string's current
XNS g r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* replicas
* the buffer's, with its body at vss as the buffer's, and the follower's in its own well at the follower's
* idle density, 10 nA/um
XRB gs gs m vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=5 ad=3.5 as=4.6 pd=24 ps=30
XMR m m t t sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=12 as=14 pd=82.4 ps=96.1

* reference string
* the floating rail's string turned over: two long PMOS diodes and an NMOS diode, which together move
* about 0.3 V over the corners at 1 uA
* The switch opens the string at its top while rail_on is low, so that the string rests empty and draws
* nothing from the gates, and it sits in XPT1's well.
XSW ts rail_off t t sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT1 r1 r1 ts t sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT2 r2 r2 r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN r2 r2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* rail_on inverted
* 4 um long pull-down: a slow fall of rail_off injects less of the switches' channel charge into gs,
* which went 0.55 V below ground at a wake-up at ff_hot and put 10.55 V across XPH2
XIP rail_off rail_on v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XIN rail_off rail_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* power-down rest
* Both gates to vss while rail_on is low, so the follower and the buffer are off and the mirror's leakage
* has a path. m and t then sit within a junction drop of gs. At wake-up the buffer lifts g as fast as the
* string lifts gs.
XGR g rail_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XGS gs rail_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* bleed stack
* three diodes of 40 um length (two 20 um halves each, the kit's longest bin) hold the bleed near 150 nA at ff_hot
XMB1 v5 v5 m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 m1 v5 b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 b1 b1 m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4 m2 b1 b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5 b2 b2 m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 m3 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
* 12 tiles of the capacitor bank, 6 columns by 2 rows: per row one gate capacitor of 12 fingers, per tile two MIMs
XMC1 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC2 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XCA1 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB1 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA2 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB2 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA3 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB3 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA4 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB4 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA5 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB5 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA6 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB6 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA7 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB7 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA8 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB8 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA9 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB9 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA10 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB10 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA11 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB11 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA12 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB12 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
.ends
