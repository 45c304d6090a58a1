* The macro in its application: supplies through 1 ohm, trigger and enable through 50 ohm, transducer load.
* A bench that includes this defines the sources vdds, vdd5s and vhs (supplies), ens (enable) and trigs (trigger).
.include $ROOT/cells/pulser.spice

Rvdd vdds vdd 1
Rvdd5 vdd5s vdd5 1
Rvh vhs vh 1

Ren ens en 50
Rtrig trigs trig 50

* vss through a 0 V source, so that benches can read the ground current
Vvss vss 0 0

Xdut trig en out vdd vdd5 vh vss pulser

* transducer element and bond pad
Cload out 0 40p
Rload out 0 5k
Cbond out 0 1p
