* the same pair listed in the other order
.subckt pair g d vh vss
XMP d pg vh vh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
XMN d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
