* The macro in its application with steady supplies.
* A bench that includes this defines the sources ens (enable) and trigs (trigger).
.include $ROOT/benches/application.inc

Vvdd vdds 0 {vdd}
Vvdd5 vdd5s 0 {vdd5}
Vvh vhs 0 {vh}
