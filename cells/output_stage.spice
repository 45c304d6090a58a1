* Output pair of the pulser, MP cascoded
.subckt output_stage pg ng out vh vfl vss
* MP and its cascode MC as 45 stacks of one 20 um finger each, as drawn: the stacks share their vh
* and out strips, while the mid node between each stack's two gates is its own uncontacted diffusion.
* 900 um in all: with the cascode in series, 10-90% rise near 2.7 ns into 41 pF with 4.0 V of gate
* drive at ss_hot. MC's gate sits at vfl. Powered down, each mid node settles near vfl, so MP sees
* about vh - vfl from gate to drain and MC about vfl. Neither then shows the gate-induced drain
* leakage of a lone MP, which sees the full vh (2.9 uA at ff_hot for 600 um).
XMP1 mid1 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=6 ps=40.6
XMC1 out vfl mid1 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP2 mid2 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC2 out vfl mid2 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP3 mid3 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC3 out vfl mid3 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP4 mid4 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC4 out vfl mid4 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP5 mid5 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC5 out vfl mid5 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP6 mid6 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC6 out vfl mid6 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP7 mid7 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC7 out vfl mid7 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP8 mid8 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC8 out vfl mid8 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP9 mid9 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC9 out vfl mid9 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP10 mid10 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC10 out vfl mid10 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP11 mid11 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC11 out vfl mid11 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP12 mid12 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC12 out vfl mid12 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP13 mid13 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC13 out vfl mid13 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP14 mid14 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC14 out vfl mid14 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP15 mid15 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC15 out vfl mid15 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP16 mid16 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC16 out vfl mid16 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP17 mid17 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC17 out vfl mid17 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP18 mid18 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC18 out vfl mid18 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP19 mid19 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC19 out vfl mid19 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP20 mid20 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC20 out vfl mid20 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP21 mid21 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC21 out vfl mid21 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP22 mid22 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC22 out vfl mid22 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP23 mid23 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC23 out vfl mid23 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP24 mid24 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC24 out vfl mid24 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP25 mid25 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC25 out vfl mid25 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP26 mid26 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC26 out vfl mid26 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP27 mid27 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC27 out vfl mid27 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP28 mid28 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC28 out vfl mid28 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP29 mid29 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC29 out vfl mid29 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP30 mid30 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC30 out vfl mid30 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP31 mid31 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC31 out vfl mid31 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP32 mid32 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC32 out vfl mid32 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP33 mid33 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC33 out vfl mid33 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP34 mid34 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC34 out vfl mid34 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP35 mid35 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC35 out vfl mid35 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP36 mid36 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC36 out vfl mid36 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP37 mid37 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC37 out vfl mid37 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP38 mid38 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC38 out vfl mid38 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP39 mid39 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC39 out vfl mid39 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP40 mid40 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC40 out vfl mid40 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP41 mid41 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC41 out vfl mid41 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP42 mid42 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC42 out vfl mid42 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP43 mid43 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC43 out vfl mid43 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP44 mid44 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC44 out vfl mid44 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMP45 mid45 pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=3 pd=20.3 as=3 ps=20.3
XMC45 out vfl mid45 vh sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=6 pd=40.6 as=3 ps=20.3
* 240 um: fall matched to the rise with ng at 3.8 V at ss_hot
XMN out ng vss vss sky130_fd_pr__nfet_g5v0d10v5 w=240 l=0.5 nf=12 ad=36 as=42 pd=243.6 ps=284.2
.ends
