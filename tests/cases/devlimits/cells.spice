* an NMOS to ground and a PMOS from vh, sharing a drain
.subckt pair g d vh vss
XMN d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XMP d pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29
.ends
