* proportional path: UP and DN gate-capacitor units on the ring nodes, with their drivers
.subckt prop_bank n1 n2 n3 up dn w0 w1 w2 vdd vss

* UP units sit on the nodes at rest and leave while up is high. DN units join while dn is high.
* Each unit pairs an NMOS gate, live above its threshold, with a PMOS gate, live below vdd less
* its threshold, so that the added capacitance stays even over the swing.
* At the arbiter's zero UP and DN are high together for the reset pulse. UP and DN units are the
* same size, so their plate edges cancel wherever the pulses land in the ring cycle (DN units of
* 1.75 times the UP units balanced tt but left a kick that swung by 1.2 ps with the landing
* phase). Even so the pair sped the ring up by 1.7 ps a reference cycle at tt and 1.9 ps at
* ss_hot, so the DN units are released later. A NAND of dn and its copy through two small
* inverters stretches DN by about two gate delays, which follows the reset pulse over corners.
* The second inverter's NMOS switches only on the leading edge, so its gate is the trim load on
* the first. One more fin moves the zero offset by about +0.5 ps at tt and +0.6 ps at ss_hot.
* The UP buffer is the same NAND with its second input tied high.

* UP input buffer
Nup_in_n up_inb up vss vss nmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ 0.8 fF on the detector output
Nup_in_p up_inb up vdd vdd pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ matches the NMOS edge
Nup_buf_n1 up_buf up_inb up_buf_stack vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 1.5x the PMOS fins, the trailing edge switches here
Nup_buf_n2 up_buf_stack vdd vss vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 1.5x the PMOS fins
Nup_buf_p1 up_buf up_inb vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 4 into the unit drivers, the leading edge
Nup_buf_p2 up_buf vdd vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ off on UP, kept so that both buffers carry the same load
Cw_up_buf_stack up_buf_stack vss {0.15f*wire_scale}
Cw_up_inb up_inb vss {0.15f*wire_scale}
Cw_up_buf up_buf vss {0.15f*wire_scale}

* UP weight 1
Nup_nand0_a up_stack0 up_buf vss vss nmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ series pair at 2x the PMOS fins
Nup_nand0_b up_nand0 w0 up_stack0 vss nmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ series pair at 2x the PMOS fins
Nup_nand0_c up_nand0 up_buf vdd vdd pmos_lvt l=20n nfin=9 asej=1.98e-15 adej=1.98e-15 psej=612n pdej=612n  $ fanout 4 into the plate and select inverters
Nup_nand0_d up_nand0 w0 vdd vdd pmos_lvt l=20n nfin=9 asej=1.98e-15 adej=1.98e-15 psej=612n pdej=612n  $ fanout 4 into the plate and select inverters
Nup_and0_n up_and0 up_nand0 vss vss nmos_lvt l=20n nfin=12 asej=2.64e-15 adej=2.64e-15 psej=816n pdej=816n  $ fanout 2 into one plate driver
Nup_and0_p up_and0 up_nand0 vdd vdd pmos_lvt l=20n nfin=12 asej=2.64e-15 adej=2.64e-15 psej=816n pdej=816n  $ fanout 2 into one plate driver
Nup_nplate0_n up_nplate0 up_nand0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Nup_nplate0_p up_nplate0 up_nand0 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Nup_pplate0_n up_pplate0 up_and0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Nup_pplate0_p up_pplate0 up_and0 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Nup_ncap0_n1 up_nplate0 n1 up_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Nup_pcap0_n1 up_pplate0 n1 up_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Nup_ncap0_n2 up_nplate0 n2 up_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Nup_pcap0_n2 up_pplate0 n2 up_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Nup_ncap0_n3 up_nplate0 n3 up_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Nup_pcap0_n3 up_pplate0 n3 up_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Cw_up_stack0 up_stack0 vss {0.15f*wire_scale}
Cw_up_nand0 up_nand0 vss {0.15f*wire_scale}
Cw_up_and0 up_and0 vss {0.15f*wire_scale}
Cw_up_nplate0 up_nplate0 vss {0.15f*wire_scale}
Cw_up_pplate0 up_pplate0 vss {0.15f*wire_scale}

* UP weight 2
Nup_nand1_a up_stack1 up_buf vss vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 2x the PMOS fins, 2x weight 1
Nup_nand1_b up_nand1 w1 up_stack1 vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 2x the PMOS fins, 2x weight 1
Nup_nand1_c up_nand1 up_buf vdd vdd pmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ fanout 4 into the plate and select inverters, 2x weight 1
Nup_nand1_d up_nand1 w1 vdd vdd pmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ fanout 4 into the plate and select inverters, 2x weight 1
Nup_and1_n up_and1 up_nand1 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 2 into one plate driver, 2x weight 1
Nup_and1_p up_and1 up_nand1 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 2 into one plate driver, 2x weight 1
Nup_nplate1_n up_nplate1 up_nand1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Nup_nplate1_p up_nplate1 up_nand1 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Nup_pplate1_n up_pplate1 up_and1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Nup_pplate1_p up_pplate1 up_and1 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Nup_ncap1_n1 up_nplate1 n1 up_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Nup_pcap1_n1 up_pplate1 n1 up_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Nup_ncap1_n2 up_nplate1 n2 up_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Nup_pcap1_n2 up_pplate1 n2 up_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Nup_ncap1_n3 up_nplate1 n3 up_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Nup_pcap1_n3 up_pplate1 n3 up_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Cw_up_stack1 up_stack1 vss {0.15f*wire_scale}
Cw_up_nand1 up_nand1 vss {0.15f*wire_scale}
Cw_up_and1 up_and1 vss {0.15f*wire_scale}
Cw_up_nplate1 up_nplate1 vss {0.15f*wire_scale}
Cw_up_pplate1 up_pplate1 vss {0.15f*wire_scale}

* UP weight 4
Nup_nand2_a up_stack2 up_buf vss vss nmos_lvt l=20n nfin=72 asej=1.584e-14 adej=1.584e-14 psej=4896n pdej=4896n  $ series pair at 2x the PMOS fins, 4x weight 1
Nup_nand2_b up_nand2 w2 up_stack2 vss nmos_lvt l=20n nfin=72 asej=1.584e-14 adej=1.584e-14 psej=4896n pdej=4896n  $ series pair at 2x the PMOS fins, 4x weight 1
Nup_nand2_c up_nand2 up_buf vdd vdd pmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ fanout 4 into the plate and select inverters, 4x weight 1
Nup_nand2_d up_nand2 w2 vdd vdd pmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ fanout 4 into the plate and select inverters, 4x weight 1
Nup_and2_n up_and2 up_nand2 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fanout 2 into one plate driver, 4x weight 1
Nup_and2_p up_and2 up_nand2 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fanout 2 into one plate driver, 4x weight 1
Nup_nplate2_n up_nplate2 up_nand2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Nup_nplate2_p up_nplate2 up_nand2 vdd vdd pmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Nup_pplate2_n up_pplate2 up_and2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Nup_pplate2_p up_pplate2 up_and2 vdd vdd pmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Nup_ncap2_n1 up_nplate2 n1 up_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Nup_pcap2_n1 up_pplate2 n1 up_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Nup_ncap2_n2 up_nplate2 n2 up_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Nup_pcap2_n2 up_pplate2 n2 up_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Nup_ncap2_n3 up_nplate2 n3 up_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Nup_pcap2_n3 up_pplate2 n3 up_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Cw_up_stack2 up_stack2 vss {0.15f*wire_scale}
Cw_up_nand2 up_nand2 vss {0.15f*wire_scale}
Cw_up_and2 up_and2 vss {0.15f*wire_scale}
Cw_up_nplate2 up_nplate2 vss {0.15f*wire_scale}
Cw_up_pplate2 up_pplate2 vss {0.15f*wire_scale}

* DN input buffer
Ndn_in_n dn_inb dn vss vss nmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ 0.8 fF on the detector output
Ndn_in_p dn_inb dn vdd vdd pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n  $ matches the NMOS edge
Ndn_late1_n dn_late_b dn_inb vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ weak on purpose, sets the DN stretch
Ndn_late1_p dn_late_b dn_inb vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ weak on purpose, sets the DN stretch
Ndn_late2_n dn_late dn_late_b vss vss nmos_lvt l=24n nfin=5 asej=1.1e-15 adej=1.1e-15 psej=340n pdej=340n  $ load on the weak inverter, 5 fins at 24 nm centre the zero offset over corners
Ndn_late2_p dn_late dn_late_b vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ drives one NAND input, sets the DN stretch
Cw_dn_late_b dn_late_b vss {0.15f*wire_scale}
Cw_dn_late dn_late vss {0.15f*wire_scale}
Ndn_buf_n1 dn_buf dn_late dn_buf_stack vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 1.5x the PMOS fins, the trailing edge switches here
Ndn_buf_n2 dn_buf_stack dn_inb vss vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 1.5x the PMOS fins
Ndn_buf_p1 dn_buf dn_inb vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 4 into the unit drivers, the leading edge
Ndn_buf_p2 dn_buf dn_late vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ as the other PMOS
Cw_dn_buf_stack dn_buf_stack vss {0.15f*wire_scale}
Cw_dn_inb dn_inb vss {0.15f*wire_scale}
Cw_dn_buf dn_buf vss {0.15f*wire_scale}

* DN weight 1
Ndn_nand0_a dn_stack0 dn_buf vss vss nmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ series pair at 2x the PMOS fins
Ndn_nand0_b dn_nand0 w0 dn_stack0 vss nmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ series pair at 2x the PMOS fins
Ndn_nand0_c dn_nand0 dn_buf vdd vdd pmos_lvt l=20n nfin=9 asej=1.98e-15 adej=1.98e-15 psej=612n pdej=612n  $ fanout 4 into the plate and select inverters
Ndn_nand0_d dn_nand0 w0 vdd vdd pmos_lvt l=20n nfin=9 asej=1.98e-15 adej=1.98e-15 psej=612n pdej=612n  $ fanout 4 into the plate and select inverters
Ndn_and0_n dn_and0 dn_nand0 vss vss nmos_lvt l=20n nfin=12 asej=2.64e-15 adej=2.64e-15 psej=816n pdej=816n  $ fanout 2 into one plate driver
Ndn_and0_p dn_and0 dn_nand0 vdd vdd pmos_lvt l=20n nfin=12 asej=2.64e-15 adej=2.64e-15 psej=816n pdej=816n  $ fanout 2 into one plate driver
Ndn_nplate0_n dn_nplate0 dn_and0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Ndn_nplate0_p dn_nplate0 dn_and0 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Ndn_pplate0_n dn_pplate0 dn_nand0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Ndn_pplate0_p dn_pplate0 dn_nand0 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ 15 ps plate edge into three units
Ndn_ncap0_n1 dn_nplate0 n1 dn_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Ndn_pcap0_n1 dn_pplate0 n1 dn_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Ndn_ncap0_n2 dn_nplate0 n2 dn_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Ndn_pcap0_n2 dn_pplate0 n2 dn_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Ndn_ncap0_n3 dn_nplate0 n3 dn_nplate0 vss nmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz
Ndn_pcap0_n3 dn_pplate0 n3 dn_pplate0 vdd pmos_lvt l=80n nfin=40 asej=8.8e-15 adej=8.8e-15 psej=2720n pdej=2720n  $ same gate area as the NMOS
Cw_dn_stack0 dn_stack0 vss {0.15f*wire_scale}
Cw_dn_nand0 dn_nand0 vss {0.15f*wire_scale}
Cw_dn_and0 dn_and0 vss {0.15f*wire_scale}
Cw_dn_nplate0 dn_nplate0 vss {0.15f*wire_scale}
Cw_dn_pplate0 dn_pplate0 vss {0.15f*wire_scale}

* DN weight 2
Ndn_nand1_a dn_stack1 dn_buf vss vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 2x the PMOS fins, 2x weight 1
Ndn_nand1_b dn_nand1 w1 dn_stack1 vss nmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ series pair at 2x the PMOS fins, 2x weight 1
Ndn_nand1_c dn_nand1 dn_buf vdd vdd pmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ fanout 4 into the plate and select inverters, 2x weight 1
Ndn_nand1_d dn_nand1 w1 vdd vdd pmos_lvt l=20n nfin=18 asej=3.96e-15 adej=3.96e-15 psej=1224n pdej=1224n  $ fanout 4 into the plate and select inverters, 2x weight 1
Ndn_and1_n dn_and1 dn_nand1 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 2 into one plate driver, 2x weight 1
Ndn_and1_p dn_and1 dn_nand1 vdd vdd pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fanout 2 into one plate driver, 2x weight 1
Ndn_nplate1_n dn_nplate1 dn_and1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Ndn_nplate1_p dn_nplate1 dn_and1 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Ndn_pplate1_n dn_pplate1 dn_nand1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Ndn_pplate1_p dn_pplate1 dn_nand1 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ 15 ps plate edge into three units, 2x weight 1
Ndn_ncap1_n1 dn_nplate1 n1 dn_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Ndn_pcap1_n1 dn_pplate1 n1 dn_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Ndn_ncap1_n2 dn_nplate1 n2 dn_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Ndn_pcap1_n2 dn_pplate1 n2 dn_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Ndn_ncap1_n3 dn_nplate1 n3 dn_nplate1 vss nmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 2x weight 1
Ndn_pcap1_n3 dn_pplate1 n3 dn_pplate1 vdd pmos_lvt l=80n nfin=80 asej=1.76e-14 adej=1.76e-14 psej=5440n pdej=5440n  $ same gate area as the NMOS, 2x weight 1
Cw_dn_stack1 dn_stack1 vss {0.15f*wire_scale}
Cw_dn_nand1 dn_nand1 vss {0.15f*wire_scale}
Cw_dn_and1 dn_and1 vss {0.15f*wire_scale}
Cw_dn_nplate1 dn_nplate1 vss {0.15f*wire_scale}
Cw_dn_pplate1 dn_pplate1 vss {0.15f*wire_scale}

* DN weight 4
Ndn_nand2_a dn_stack2 dn_buf vss vss nmos_lvt l=20n nfin=72 asej=1.584e-14 adej=1.584e-14 psej=4896n pdej=4896n  $ series pair at 2x the PMOS fins, 4x weight 1
Ndn_nand2_b dn_nand2 w2 dn_stack2 vss nmos_lvt l=20n nfin=72 asej=1.584e-14 adej=1.584e-14 psej=4896n pdej=4896n  $ series pair at 2x the PMOS fins, 4x weight 1
Ndn_nand2_c dn_nand2 dn_buf vdd vdd pmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ fanout 4 into the plate and select inverters, 4x weight 1
Ndn_nand2_d dn_nand2 w2 vdd vdd pmos_lvt l=20n nfin=36 asej=7.92e-15 adej=7.92e-15 psej=2448n pdej=2448n  $ fanout 4 into the plate and select inverters, 4x weight 1
Ndn_and2_n dn_and2 dn_nand2 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fanout 2 into one plate driver, 4x weight 1
Ndn_and2_p dn_and2 dn_nand2 vdd vdd pmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fanout 2 into one plate driver, 4x weight 1
Ndn_nplate2_n dn_nplate2 dn_and2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Ndn_nplate2_p dn_nplate2 dn_and2 vdd vdd pmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Ndn_pplate2_n dn_pplate2 dn_nand2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Ndn_pplate2_p dn_pplate2 dn_nand2 vdd vdd pmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ 15 ps plate edge into three units, 4x weight 1
Ndn_ncap2_n1 dn_nplate2 n1 dn_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Ndn_pcap2_n1 dn_pplate2 n1 dn_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Ndn_ncap2_n2 dn_nplate2 n2 dn_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Ndn_pcap2_n2 dn_pplate2 n2 dn_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Ndn_ncap2_n3 dn_nplate2 n3 dn_nplate2 vss nmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ 4x length for gate area, 40 fins a weight give about 3% of f at 4 GHz, 4x weight 1
Ndn_pcap2_n3 dn_pplate2 n3 dn_pplate2 vdd pmos_lvt l=80n nfin=160 asej=3.52e-14 adej=3.52e-14 psej=10880n pdej=10880n  $ same gate area as the NMOS, 4x weight 1
Cw_dn_stack2 dn_stack2 vss {0.15f*wire_scale}
Cw_dn_nand2 dn_nand2 vss {0.15f*wire_scale}
Cw_dn_and2 dn_and2 vss {0.15f*wire_scale}
Cw_dn_nplate2 dn_nplate2 vss {0.15f*wire_scale}
Cw_dn_pplate2 dn_pplate2 vss {0.15f*wire_scale}

.ends prop_bank
