* Floating predriver for the gate of MP, with the pg_back sense
.subckt high_predriver a pg pg_back vh vfl v5 vss

* half-latch keeper
* The gate is taken from stage3, not stage1. The keeper's channel charge would otherwise kick stage1
* below vfl when a falls.
* 0.42/4 um: holds a at vh in power-down and loses to the set pull-down by more than ten to one
XMK a stage3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* first stage
* 3 um: raises the threshold toward vh, so a falling a is seen early
XMP1 stage1 a vh vh sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.5/1 um: keeps the crowbar small while a sits one threshold above vfl
XMN1 stage1 a vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second stage
* 5 um: fanout of four into the third stage
XMP2 stage2 stage1 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2.5 um: fanout of four into the third stage
XMN2 stage2 stage1 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58

* third stage
* 20 um: fanout of four into the last stage
XMP3 stage3 stage2 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 10 um: fanout of four into the last stage
XMN3 stage3 stage2 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* last stage
* 80 um: returns pg to vh in under 1 ns and holds it against the Miller current of the falling output
XMP4 pg stage3 vh vh sky130_fd_pr__pfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64
* 40 um: moves MP's gate charge into vfl in under 1 ns with 4.0 V of drive at ss_hot
XMN4 pg stage3 vfl vfl sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* pg_back sense
* 1 um: conducts only once pg is more than a threshold below vh
XMS sense_top pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Body tied to the sense node in its own p-well, so the cascode passes up to v5 less one threshold.
* 1 um: keeps the sense node's cap small
XMC sense_top v5 sense sense sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.42/6 um: tens of uA, enough to pull the sense node below the inverter's threshold in under 1 ns
XMW sense v5 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=6 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pg_back inverter
* 3 um: threshold above the middle, so pg_back rises soon after the sense node starts to fall
XMPB pg_back sense v5 v5 sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 0.5 um: weak side of the skewed inverter, still drops 20 fF of nonoverlap gates in 0.5 ns
XMNB pg_back sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends
