* shrill-pulser top: instances and estimated wire loads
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
Xout pg ng out_strap vh_strap vfl vss_strap output_stage

* output straps
* Extraction gives capacitance only, so each strap's resistance is the hand computation of the drawn metal
* and cuts at the high-resistance corner and 70 C. The shoot-through measurement reads MP's and MN's
* currents in the vh and vss straps.
Rstrap_vh vh vh_strap 0.040
Rstrap_out out_strap out 0.187
Rstrap_vss vss_strap vss 0.212

* wire loads
* logic nets: about 100 um of metal each
Cw_trig5 trig5 vss 10f
Cw_trig5b trig5b vss 5f
Cw_en5 en5 vss 10f
Cw_en5b en5b vss 5f
Cw_ready ready vss 10f
Cw_rail_on rail_on vss 15f
Cw_ls_on ls_on vss 10f
Cw_pg_back pg_back vss 15f
* hs_on and hs_off cross from the 5 V area into the vh area
Cw_hs_on hs_on vss 20f
Cw_hs_off hs_off vss 20f
* bias lines
Cw_irail irail vss 10f
Cw_itimer itimer vss 10f
Cw_ilogic ilogic vss 10f
* a sits inside the floating area
Cw_a a vss 5f
* pg and ng from the predrivers to the output stage, whose extraction holds the wires along the gates
Cw_pg pg vss 20f
Cw_ng ng vss 15f
* the output bus to the pad, and vfl's strap
Cw_out out vss 150f
Cw_vfl vfl vss 50f
.ends
