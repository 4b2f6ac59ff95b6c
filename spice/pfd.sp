* moltick tri-state PFD with delayed reset and latched early/late arbiter
.subckt pfd ref fb en up dn early vdd vss

* up half, TSPC
Nup_arm_p1 arm_up_stack reset vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, re-arms well inside half a period
Nup_arm_p2 arm_up ref arm_up_stack vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, re-arms well inside half a period
Nup_arm_n arm_up reset vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ part of the reset loop
Nup_b_p up_b arm_up vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ ends the pulse, part of the reset loop
Nup_b_n1 up_b ref up_b_stack vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ stack of 2 into the 11-fin buffer
Nup_b_n2 up_b_stack arm_up vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ stack of 2 into the 11-fin buffer
Nup_out_p up up_b vdd vdd pmos_lvt l=20n nfin=6 asej=1.3e-15 adej=1.3e-15 psej=408n pdej=408n  $ 2 fF driver load at about 8 ps edges
Nup_out_n up up_b vss vss nmos_lvt l=20n nfin=5 asej=1.1e-15 adej=1.1e-15 psej=340n pdej=340n  $ matches the PMOS edge

* dn half, TSPC
Ndn_arm_p1 arm_dn_stack reset vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, re-arms well inside half a period
Ndn_arm_p2 arm_dn fb arm_dn_stack vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, re-arms well inside half a period
Ndn_arm_n arm_dn reset vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ part of the reset loop
Ndn_b_p dn_b arm_dn vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ ends the pulse, part of the reset loop
Ndn_b_n1 dn_b fb dn_b_stack vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ stack of 2 into the 11-fin buffer
Ndn_b_n2 dn_b_stack arm_dn vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ stack of 2 into the 11-fin buffer
Ndn_out_p dn dn_b vdd vdd pmos_lvt l=20n nfin=6 asej=1.3e-15 adej=1.3e-15 psej=408n pdej=408n  $ 2 fF driver load at about 8 ps edges
Ndn_out_n dn dn_b vss vss nmos_lvt l=20n nfin=5 asej=1.1e-15 adej=1.1e-15 psej=340n pdej=340n  $ matches the PMOS edge

* both high, split NAND2 with pins swapped
Nboth1_p1 both_b up vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth1_p2 both_b dn vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth1_n1 both_b up both_stack1 vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth1_n2 both_stack1 dn vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth2_p1 both_b dn vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth2_p2 both_b up vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth2_n1 both_b dn both_stack2 vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2
Nboth2_n2 both_stack2 up vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, split NAND2

* reset when both high or disabled
Nreset_p1 reset both_b vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ drives 4 reset gates, sets the 36 ps pulse
Nreset_p2 reset en vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ drives 4 reset gates
Nreset_n1 reset both_b reset_stack vss nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ stack of 2 for the reset edge
Nreset_n2 reset_stack en vss vss nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ stack of 2 for the reset edge

* hold the requests
* hold keeps both mutex requests from reset until ref or fb falls, so a near tie
* has 2 ns to resolve instead of the reset pulse, and both release at once.
* While en is low hold stays high and early takes an arbitrary value.
Nhold1_p1 hold_stack1 arm_up vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ rises before up and dn fall
Nhold1_p2 hold arm_dn hold_stack1 vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ rises before up and dn fall
Nhold2_p1 hold_stack2 arm_dn vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ rises before up and dn fall
Nhold2_p2 hold arm_up hold_stack2 vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ rises before up and dn fall
Nhold_n1 hold arm_up vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release is not timing critical
Nhold_n2 hold arm_dn vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release is not timing critical

* mutex on the up and dn outputs
Nmutex_up_p1 mutex_up mutex_dn vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the resolution time constant
Nmutex_up_p2 mutex_up_pstack up vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release only
Nmutex_up_p3 mutex_up hold mutex_up_pstack vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release only
Nmutex_up_n1 mutex_up mutex_dn mutex_up_stack vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the resolution time constant
Nmutex_up_n2 mutex_up_stack up vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ request from the up output, matches the pair
Nmutex_up_n3 mutex_up_stack hold vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, keeps the request after reset
Nmutex_dn_p1 mutex_dn mutex_up vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the resolution time constant
Nmutex_dn_p2 mutex_dn_pstack dn vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release only
Nmutex_dn_p3 mutex_dn hold mutex_dn_pstack vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, release only
Nmutex_dn_n1 mutex_dn mutex_up mutex_dn_stack vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the resolution time constant
Nmutex_dn_n2 mutex_dn_stack dn vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ request from the dn output, matches the pair
Nmutex_dn_n3 mutex_dn_stack hold vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, keeps the request after reset

* metastability filter
Ngrant_up_p grant_up mutex_up mutex_dn vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ grant only beyond a PMOS threshold of split
Ngrant_up_n grant_up mutex_up vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, holds the grant low near balance
Ngrant_dn_p grant_dn mutex_dn mutex_up vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ grant only beyond a PMOS threshold of split
Ngrant_dn_n grant_dn mutex_dn vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, holds the grant low near balance

* decision latch, early_b low when dn won
Nearly_b_p1 latch_stack1 grant_dn vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, NOR2 pull-up
Nearly_b_p2 early_b late_b latch_stack1 vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, NOR2 pull-up
Nearly_b_n1 early_b grant_dn vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the latch
Nearly_b_n2 early_b late_b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, feedback
Nlate_b_p1 latch_stack2 grant_up vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, NOR2 pull-up
Nlate_b_p2 late_b early_b latch_stack2 vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ stack of 2, NOR2 pull-up
Nlate_b_n1 late_b grant_up vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ sets the latch
Nlate_b_n2 late_b early_b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, feedback
Nearly_p early early_b vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ drives one logic flop
Nearly_n early early_b vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ drives one logic flop

* wire loads
Cw_arm_up_stack arm_up_stack vss {0.15f*wire_scale}
Cw_reset reset vss {0.15f*wire_scale}
Cw_arm_up arm_up vss {0.15f*wire_scale}
Cw_up_b up_b vss {0.15f*wire_scale}
Cw_up_b_stack up_b_stack vss {0.15f*wire_scale}
Cw_up up vss {0.15f*wire_scale}
Cw_arm_dn_stack arm_dn_stack vss {0.15f*wire_scale}
Cw_arm_dn arm_dn vss {0.15f*wire_scale}
Cw_dn_b dn_b vss {0.15f*wire_scale}
Cw_dn_b_stack dn_b_stack vss {0.15f*wire_scale}
Cw_dn dn vss {0.15f*wire_scale}
Cw_both_b both_b vss {0.15f*wire_scale}
Cw_both_stack1 both_stack1 vss {0.15f*wire_scale}
Cw_both_stack2 both_stack2 vss {0.15f*wire_scale}
Cw_reset_stack reset_stack vss {0.15f*wire_scale}
Cw_hold_stack1 hold_stack1 vss {0.15f*wire_scale}
Cw_hold hold vss {0.15f*wire_scale}
Cw_hold_stack2 hold_stack2 vss {0.15f*wire_scale}
Cw_mutex_up mutex_up vss {0.15f*wire_scale}
Cw_mutex_dn mutex_dn vss {0.15f*wire_scale}
Cw_mutex_up_pstack mutex_up_pstack vss {0.15f*wire_scale}
Cw_mutex_up_stack mutex_up_stack vss {0.15f*wire_scale}
Cw_mutex_dn_pstack mutex_dn_pstack vss {0.15f*wire_scale}
Cw_mutex_dn_stack mutex_dn_stack vss {0.15f*wire_scale}
Cw_grant_up grant_up vss {0.15f*wire_scale}
Cw_grant_dn grant_dn vss {0.15f*wire_scale}
Cw_latch_stack1 latch_stack1 vss {0.15f*wire_scale}
Cw_early_b early_b vss {0.15f*wire_scale}
Cw_late_b late_b vss {0.15f*wire_scale}
Cw_latch_stack2 latch_stack2 vss {0.15f*wire_scale}
Cw_early early vss {0.15f*wire_scale}
.ends pfd
