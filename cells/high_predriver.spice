* Floating predriver for the gate of MP, with the pg_back sense
.subckt high_predriver a pg pg_back vh vfl v5 vss

* half-latch keeper
* The gate is taken from stage3, not stage1. The keeper's channel charge would otherwise kick stage1
* below vfl when a falls.
* 0.42/4 um: holds a at vh in power-down and loses to the set pull-down by more than ten to one
XMK a stage3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44

* first stage
* 3 um: raises the threshold toward vh, so a falling a is seen early
XMP1 stage1 a vh vh sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
* 0.5/1 um: keeps the crowbar small while a sits one threshold above vfl
XMN1 stage1 a vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* second stage
* 5 um: fanout of four into the third stage
XMP2 stage2 stage1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
* 2.5 um: fanout of four into the third stage
XMN2 stage2 stage1 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.75 as=0.75 pd=5.6 ps=5.6

* third stage
* 20 um: fanout of four into the last stage
XMP3 stage3 stage2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=3 as=6 pd=20.6 ps=41.2
* 10 um: fanout of four into the last stage
XMN3 stage3 stage2 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=3 as=3 pd=20.6 ps=20.6

* last stage
* 80 um: returns pg to vh in under 1 ns and holds it against the Miller current of the falling output
XMP4 pg stage3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=12 as=15 pd=82.4 ps=103
* 40 um: moves MP's gate charge into vfl in under 1 ns with 4.0 V of drive at ss_hot
XMN4 pg stage3 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=6 as=9 pd=41.2 ps=61.8

* pg_back sense
* 1 um: conducts only once pg is more than a threshold below vh
XMS sense_top pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
* Body tied to the sense node in its own p-well, so the cascode passes up to v5 less one threshold.
* 1 um: keeps the sense node's cap small
XMC sense_top v5 sense sense sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.3 as=0.3 pd=2.6 ps=2.6
* 0.42/6 um: tens of uA, enough to pull the sense node below the inverter's threshold in under 1 ns
XMW sense v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.126 as=0.126 pd=1.44 ps=1.44

* pg_back inverter
* 3 um: threshold above the middle, so pg_back rises soon after the sense node starts to fall
XMPB pg_back sense v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.9 as=0.9 pd=6.6 ps=6.6
* 0.5 um: weak side of the skewed inverter, still drops 20 fF of nonoverlap gates in 0.5 ns
XMNB pg_back sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
.ends
