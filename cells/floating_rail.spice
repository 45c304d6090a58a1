* Floating rail a gate swing below vh, for the high-side gate
.subckt floating_rail vh vfl irail rail_on v5 vss

* reference string
* Fed from the switched supply below: powered down, the string would otherwise clamp vfl to within
* four diode drops of vh through the sink's gate resistor.
* 1/8: long channel, its drop rises with temperature and offsets the short devices
XPT1 s1 s1 source_supply vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
* 1/1.5: trims vh - vfl to about 4.75 V
XPT2 vrefn vrefn s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
* 48/1: four times the source follower, which lowers its share of the quiescent current
XDN vrefn vrefn vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 nf=3 ad=9.6 as=9.6 pd=65.2 ps=65.2
* 30/0.5: a twentieth of the sink, sets about 10 uA in the followers at tt
XDP irail irail vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=4.5 as=9 pd=30.6 ps=61.2

* push-pull follower
* 12/1: moves the 190 pF reservoir up from vh - 5.4 V within the wake-up time
XMNF source_supply vrefn vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=12 l=1 nf=1 ad=3.6 as=3.6 pd=24.6 ps=24.6
* 600/0.5: subthreshold at the quiescent current, and its gate still slews in 0.5 us at wake-up
XMPF vss sink_gate vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=24 ad=90 as=97.5 pd=607.2 ps=657.8
* The gate clamp's current through 50 kOhm sets the sink's gate about 40 mV above irail, which cuts the
* followers' quiescent current by about a fifth. The excess sink's sense stays on irail.
XRI irail sink_gate vss sky130_fd_pr__res_high_po w=0.35 l=54.99

* excess sink
* The sense copies the sink at a fifteenth of its width. Its current, less what the resistor takes at
* about 0.3 V, is mirrored 300 times into XSK, so the excess sink draws next to nothing at rest and
* 1.8 to 8 mA once vfl has risen 0.2 V.
* 40/0.5: about 1.2 uA at rest
XSP excess irail vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=6 as=12 pd=40.6 ps=81.2
* 250 um: about 230 kOhm
XSR excess vss vss sky130_fd_pr__res_high_po w=0.35 l=249.99
* 0.5/0.5 diode and 150/0.5: short and in moderate inversion, so that excess is a fast node
XSM excess excess vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XSK vfl excess vss vss sky130_fd_pr__nfet_g5v0d10v5 w=150 l=0.5 nf=6 ad=22.5 as=30 pd=151.8 ps=202.4

* source follower's supply switch
* Powered down, vrefn floats up and the source follower would hold vfl within about 2 V of vh, where
* the output cascode and the sink show gate-induced drain leakage. The switch opens its drain instead,
* and vfl settles low against the power-down clamp.
* 10 um: a few tenths of a volt at the follower's wake-up current
XSW source_supply switch_gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=3 as=3 pd=20.6 ps=20.6
* Load with its gate at vfl, not a diode: powered down it pulls the switch's gate all the way to vh,
* where a diode load would leave it a threshold below and the switch would leak 50 nA at ff_hot.
* 0.42/20: about 4 uA while rail_on holds the gate down
XSL switch_gate vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
* With vfl near vh the load above is off and the gate would float down past the switch's 5.5 V limit.
* 0.42/20 diode: holds the gate within a threshold of vh then, and adds about 2 uA while enabled
XSD switch_gate switch_gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44
* gate at vfl: the switch's gate stops about a threshold above vfl, so the switch sees at most vh - vfl
* 2 um: beats the load by more than ten to one
XSC switch_gate vfl switch_foot switch_gate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6
* 2 um: driven from the v5 domain
XSN switch_foot rail_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.6 as=0.6 pd=4.6 ps=4.6

* sink gate clamp
* With irail off this resistor holds the sink's gate, and the sense's, at vfl. With irail on it caps
* their source-gate voltage near irail times 1 MOhm, about 4 V, which protects them when vfl wakes up at vh.
XRG sink_gate vfl vss sky130_fd_pr__res_high_po w=0.35 l=999.99

* power-down clamp
* six 1/1 diodes: leakage only up to 5.1 V, and they stop vfl sagging past vh - 5.4 V
XCL1 c1 c1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCL2 c2 c2 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCL3 c3 c3 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCL4 c4 c4 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCL5 c5 c5 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
XCL6 vfl vfl c5 c5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6

* reservoir
* 6 x 6 tiles of the capacitor bank, about 5 pF each. Every tile holds two 14 um gate fingers of
* a PMOS in the vh n-well with its gate at vfl, and a stacked pair of 27.1 um MIMs with both plates between
* vfl and vh. One PMOS a row of tiles, because the kit bins its models up to about 1000 um of width.
XMC1 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC2 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC3 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC4 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC5 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XMC6 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=324.66 l=14 nf=12 ad=48.7 as=56.82 pd=328.26 ps=382.97
XCA1 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB1 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA2 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB2 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA3 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB3 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA4 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB4 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA5 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB5 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA6 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB6 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA7 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB7 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA8 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB8 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA9 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB9 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA10 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB10 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA11 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB11 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA12 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB12 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA13 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB13 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA14 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB14 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA15 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB15 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA16 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB16 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA17 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB17 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA18 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB18 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA19 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB19 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA20 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB20 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA21 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB21 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA22 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB22 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA23 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB23 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA24 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB24 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA25 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB25 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA26 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB26 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA27 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB27 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA28 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB28 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA29 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB29 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA30 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB30 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA31 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB31 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA32 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB32 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA33 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB33 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA34 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB34 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA35 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB35 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
XCA36 vfl vh sky130_fd_pr__cap_mim_m3_1 w=27.1 l=27.1
XCB36 vh vfl sky130_fd_pr__cap_mim_m3_2 w=27.1 l=27.1
.ends
