* Internal 5 V logic rail from vdd5: a diode for power-down and a follower with a gate fed from vh while enabled
.subckt logic_rail vdd5 v5 vh rail_on vss
* 100 um: holds v5 up in power-down and while vh or rail_on is absent
XMD vdd5 vdd5 v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 nf=10 ad=29 as=29 pd=205.8 ps=205.8
* 400 um: passes 250 uA of a 15 MHz burst about 0.9 V below its gate, and nearly drops out at ss where the gate sits above vdd5
XMF vdd5 g v5 v5 sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=40 ad=60 as=63 pd=412 ps=432.6

* follower gate
* reference: two diode pairs and a diode of 20 um halves from vdd5, 60 to 360 nA. vdd5 rather than v5 feeds it, because a reference that falls with v5 let the rail latch at its diode level
XR1 vdd5 vdd5 r1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.13 as=0.06 pd=1.44 ps=0.72
XR2 r1 vdd5 r2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.06 as=0.13 pd=0.72 ps=1.44
XR3 r2 r2 r3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.13 as=0.06 pd=1.44 ps=0.72
XR4 r3 r2 rg vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.06 as=0.13 pd=0.72 ps=1.44
XR5 rg rg rs vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
* the switches keep vdd5's and vh's currents at leakage while rail_on is low
XRS rs rail_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XSW h rail_on hm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XMH hm rg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
* 1:2 mirror from vh, so the gate stack gets twice the reference current and g recovers within a few pulses
XPH1 h h vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XPH2 g h vh vh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 nf=2 ad=0.3 as=0.6 pd=2.6 ps=5.2
* four 0.42/1.8 diodes, g about 5.3 V at ss_hot and 5.6 V at ff_cold: a dense stack keeps ss_hot close to ff_cold
XS1 g g s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.8 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XS2 s1 s1 s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.8 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XS3 s2 s2 s3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.8 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44
XS4 s3 s3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1.8 nf=1 ad=0.13 as=0.13 pd=1.44 ps=1.44

* bleed stack
* three diodes of 40 um length (two 20 um halves each, the kit's longest bin) hold the bleed near 150 nA at ff_hot
XMB1 v5 v5 m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB2 m1 v5 b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB3 b1 b1 m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB4 m2 b1 b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB5 b2 b2 m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMB6 m3 b2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* decoupling
* 24 tiles of the capacitor bank, 6 columns by 4 rows: per row one gate capacitor of 12 fingers, per tile two MIMs
XMC1 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC2 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC3 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC4 vss v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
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
XCA13 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB13 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA14 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB14 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA15 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB15 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA16 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB16 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA17 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB17 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA18 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB18 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA19 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB19 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA20 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB20 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA21 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB21 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA22 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB22 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA23 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB23 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA24 v5 vss sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB24 vss v5 sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
.ends
