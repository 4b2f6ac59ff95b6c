* moltick current reference: MOS-resistor beta multiplier with diode start-up, biases the ring header
.subckt iref en hdr_bias vdd vss

* core
Npa a a vdd vdd pmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ 2x length holds the mirror ratio against DIBL
Npb b a vdd vdd pmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ same as Npa for a 1:1 mirror
Nn1 b b vss vss nmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ unit device; 2 fins to cut the pair offset
Nn2 a b x vss nmos_lvt l=40n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ 8x unit sets 70 to 95 mV across Nres
Nres x en vss vss nmos_lvt l=600n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ triode resistor near 50 kohm, 1.4 uA a branch at tt; en low opens it

* start-up
* Nst conducts while b sits near vss and a near vdd. Without it a dead core held at -40 C stayed off for over 100 ns.
* Running, it sees 0.16 to 0.19 V and leaks under 10% of the branch current.
Nst a a st vss nmos_lvt l=60n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ 3x length cuts its leak once running
Nsten st en b vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ small switch, no start path while disabled

* output diode
Nno hdr_bias b vss vss nmos_lvt l=40n nfin=14 asej=3.08e-15 adej=3.08e-15 psej=952n pdej=952n  $ 7x Nn1, about 10 uA
Npo hdr_bias hdr_bias vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ reference side of the header mirror
Npoff hdr_bias en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum size, holds the header off while disabled

* wires
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_hdr_bias hdr_bias vss {0.15f*wire_scale}
.ends iref
