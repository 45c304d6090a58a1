a deck whose subcircuit is not defined
Vh vh 0 10
X1 in out vh 0 nothere
.end
