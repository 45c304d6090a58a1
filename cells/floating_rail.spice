* Floating rail a gate swing below vh, for the high-side gate
.subckt floating_rail vh vfl irail rail_on v5 vss

* reference string
* Fed from the switched supply below: powered down, the string would otherwise clamp vfl to within
* four diode drops of vh through the sink's gate resistor.
* 1/8: long channel, its drop rises with temperature and offsets the short devices
XPT1 s1 s1 source_supply vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1.5: trims vh - vfl to about 4.75 V
XPT2 vrefn vrefn s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 32/1: four times the source follower, which lowers its share of the quiescent current
XDN vrefn vrefn vmid vmid sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
* 30/0.5: a twentieth of the sink, sets about 10 uA in the followers at tt
XDP irail irail vmid vmid sky130_fd_pr__pfet_g5v0d10v5 w=30 l=0.5 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16

* push-pull follower
* 8/1: moves the 158 pF reservoir up from vh - 5.4 V within the wake-up time
XMNF source_supply vrefn vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 600/0.5: subthreshold at the quiescent current, and its gate still slews in 0.5 us at wake-up
XMPF vss irail vfl vfl sky130_fd_pr__pfet_g5v0d10v5 w=600 l=0.5 nf=24 ad=174 as=174 pd=1213.9 ps=1213.9

* source follower's supply switch
* Powered down, vrefn floats up and the source follower would hold vfl within about 2 V of vh, where
* the output cascode and the sink show gate-induced drain leakage. The switch opens its drain instead,
* and vfl settles low against the power-down clamp.
* 10 um: a few tenths of a volt at the follower's wake-up current
XSW source_supply switch_gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Load with its gate at vfl, not a diode: powered down it pulls the switch's gate all the way to vh,
* where a diode load would leave it a threshold below and the switch would leak 50 nA at ff_hot.
* 0.42/20: about 4 uA while rail_on holds the gate down
XSL switch_gate vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* With vfl near vh the load above is off and the gate would float down past the switch's 5.5 V limit.
* 0.42/20 diode: holds the gate within a threshold of vh then, and adds about 2 uA while enabled
XSD switch_gate switch_gate vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* gate at vfl: the switch's gate stops about a threshold above vfl, so the switch sees at most vh - vfl
* 2 um: beats the load by more than ten to one
XSC switch_gate vfl switch_foot switch_gate sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 um: driven from the v5 domain
XSN switch_foot rail_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink gate clamp
* With irail off this resistor holds the sink's gate at vfl. With irail on it caps the sink's
* source-gate voltage near irail times 1 MOhm, about 4 V, which protects the sink when vfl wakes up at vh.
XRG irail vfl vss sky130_fd_pr__res_high_po w=0.35 l=1000

* power-down clamp
* six 1/1 diodes: leakage only up to 5.1 V, and they stop vfl sagging past vh - 5.4 V
XCL1 c1 c1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL2 c2 c2 c1 c1 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL3 c3 c3 c2 c2 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL4 c4 c4 c3 c3 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL5 c5 c5 c4 c4 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCL6 vfl vfl c5 c5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reservoir
* 2 x 16000 um2 pmos gate capacitor in the vh n-well, gate at vfl: about 90 pF in inversion.
* Two devices because the kit's models are binned only up to 1010 um of total width.
XMC1 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=800 l=20 nf=40 ad=232 as=232 pd=1623.2 ps=1623.2
XMC2 vh vfl vh vh sky130_fd_pr__pfet_g5v0d10v5 w=800 l=20 nf=40 ad=232 as=232 pd=1623.2 ps=1623.2
* 36 x 1.8 pF of MIM over the gate capacitor, which brings the total past 150 pF
XC1 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC2 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC3 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC4 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC5 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC6 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC7 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC8 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC9 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC10 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC11 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC12 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC13 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC14 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC15 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC16 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC17 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC18 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC19 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC20 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC21 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC22 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC23 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC24 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC25 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC26 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC27 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC28 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC29 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC30 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC31 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC32 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC33 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC34 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC35 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XC36 vh vfl sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
