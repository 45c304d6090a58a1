* 1.8 V to v5 level shifter, cross-coupled
.subckt input_shifter in out outb vdd v5 vss
* input inverter
* thin-oxide devices: this stage sees vdd only
XMPI inb in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNI inb in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pull-downs
* 8 um: overpowers the 1 um load with only 1.62 V of gate drive at ss_cold
XMN1 xb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
XMN2 x inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* power-up preset
* With vdd absent both pull-downs are off and the latch is left to itself when v5 comes up. This one-sided
* pull-down, gated by xb, and the weaker XMP2 settle it with x low (out low), the state that in = 0 gives
* once vdd is up.
* 4 um: also holds x down while inb falls, which kicked x 0.11 V below ground through XMN2 at ff_hot.
* It is off whenever out is high, so it costs no static current.
XMNP x xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3/3 um gate, about 25 fF: lags x further at power-up and softens the same kick
XCX vss x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* xb hold while in falls
* 2 um: in falling kicked xb 0.25 V below ground through XMN1's gate-drain capacitance at ff_cold,
* after XMN1 was off and before XMP1 was on. This holds xb until x has fallen; x lags xb at power-up,
* so the preset is untouched.
XMNQ xb x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled loads
* 1 um: loses to the pull-down at ss_cold yet finishes the rising edge in under 0.5 ns
XMP1 xb x v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/1 um: half of XMP1, so xb leads x while v5 comes up with vdd absent
XMP2 x xb v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffers
* sized for about 60 fF of load each
XMPO out xb v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNO out xb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPB outb x v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNB outb x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
