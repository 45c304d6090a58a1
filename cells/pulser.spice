* shrill-pulser top
.subckt pulser trig en out vdd vdd5 vh vss
Xrail vdd5 v5 vh rail_on ilogic vss logic_rail
Xtrig trig trig5 trig5b vdd v5 vss input_shifter
Xen en en5 en5b vdd v5 vss input_shifter
Xcontrol en5 ls_on itimer ready rail_on v5 vss control
Xbias rail_on irail itimer ilogic v5 vss bias
Xfrail vh vfl irail rail_on v5 vss floating_rail
Xnov trig5 ready rail_on pg_back hs_on hs_off ls_on v5 vss nonoverlap
Xfs hs_on hs_off a vh vfl vss floating_shifter
Xhp a pg pg_back vh vfl v5 vss high_predriver
Xlp ls_on ng v5 vss low_predriver
Xout pg ng out vh vfl vss output_stage
.ends
