* Non-overlap timing for the output pair
.subckt nonoverlap trig5 ready rail_on pg_back hs_on hs_off ls_on v5 vss

* armed latch
Xready_inv ready ready_b v5 vss logic_inverter
Xtrig_inv trig5 trig_b v5 vss logic_inverter
Xarm_set ready trig_b armed armed_b v5 vss logic_aoi21
Xarm_hold ready_b armed_b armed v5 vss logic_nor2

* gated trigger
Xgate_nand trig5 armed t_b v5 vss logic_nand2
Xgate_inv t_b t v5 vss logic_inverter

* rising dead time
Xdead t dead v5 vss logic_delay_dead

* high-side latch
* Once hs_on is up it holds itself until pg_back has fallen or the timeout runs out. A pulse cut
* short would otherwise leave a stale pg_back high while the floating path is still turning MP on.
Xhs_gate t dead hs_on keep hs_on_b v5 vss logic_aoi22
Xhs_drive hs_on_b hs_on v5 vss logic_driver
Xpg_inv pg_back pg_back_b v5 vss logic_inverter
Xhold_timer hs_on hold_expired v5 vss logic_delay_timeout
Xdone_gate pg_back_b hold_expired done hs_on keep v5 vss logic_oai31
Xdone_inv keep done v5 vss logic_inverter

* hs_off pulse at the end of every trigger and every hs_on
* quiet rises only once both the trigger and hs_on are down, so hs_off restores the floating shifter
* after a runt of hs_on as well, and never overlaps hs_on.
Xquiet_nor t hs_on quiet v5 vss logic_nor2
Xoff_delay quiet off_end v5 vss logic_delay_pulse
* hs_off is also held while the rail is waking up. After a long sleep vfl may start at vh, the shifter's
* latch then sits with both sides a threshold below vh, and the predriver would read a as low once vfl falls.
Xwake_nand rail_on ready_b wake_b v5 vss logic_nand2
* Load on wake_b, which is static once awake. Every rising edge of off_open charges the NAND stack below,
* and the upper device's gate charge kicked wake_b 0.3 V above v5 at ff_hot.
* 4/4 um: about 20 fF of gate
XCW vss wake_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* off_end on the lower device: on the upper one the stack's rise at wake-up kicked it 0.3 V above v5
Xoff_end_nand wake_b off_end off_open v5 vss logic_nand2
Xoff_nand quiet off_open hs_off_b v5 vss logic_nand2
Xoff_drive hs_off_b hs_off v5 vss logic_driver

* ls_on release
* The floor counts pg_back only from the end of hs_off, and any trigger resets it and the timer,
* so MN waits for the restore and for pg_back after every turn-on, however short the trigger.
Xok_nand off_end pg_back ok_b v5 vss logic_nand2
Xok_inv ok_b ok v5 vss logic_inverter
Xfloor ok floor v5 vss logic_delay_floor
Xrelease_timer quiet released v5 vss logic_delay_timeout
* idle from its own inverter, so the long track to ls_gate does not load t_b and slow the dead time
Xidle_inv t idle v5 vss logic_inverter
Xls_gate floor released idle ls_on_b v5 vss logic_oai21
Xls_drive ls_on_b ls_on v5 vss logic_driver
.ends
