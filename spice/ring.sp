* three-stage inverter ring with a PMOS header that also cuts the ring in standby
.subckt ring n1 n2 n3 hdr_bias hdr_off vdd vss

* header
Nheader vring gate vdd vdd pmos_lvt l=20n nfin=650 asej=1.43e-13 adej=1.43e-13 psej=44200n pdej=44200n  $ same length as the 2-fin iref diode; starves the fast corner more than the slow one, which narrows the spread of the range over corners

* standby
* In standby the header's gate leaves hdr_bias and is pulled to vdd, so the iref diode keeps its
* current and its voltage, and wake only has to recharge the header's gate.
* On wake that gate's charge lands on the reference's filter and slows the ring by 0.07 to 0.09%,
* which fades with the filter's time constant of about 20 us.
Nsb_inv_n hdr_on hdr_off vss vss nmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ drives the wide transmission gate within the restart
Nsb_inv_p hdr_on hdr_off vdd vdd pmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ as Nsb_inv_n
Npass_n gate hdr_on hdr_bias vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ transmission gate to the header's gate; its thermal noise reaches the header unfiltered, and 96 fins put it below the header's own
Npass_p gate hdr_off hdr_bias vdd pmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ as Npass_n; the gate sits near vdd/2, where both halves conduct
Npull gate hdr_on vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ pulls the gate to vdd within 1 ns of standby

* stages
Np1 n2 n1 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ 2x length for flicker; 200 fins match the NMOS edge
Nn1 n2 n1 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ 2x length for flicker; with the header, 154 fins put 5.0 GHz at ss_hot and 3.0 GHz at ff_cold over a quarter of the fine range from the rails
Np2 n3 n2 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ as Np1
Nn2 n3 n2 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ as Nn1
Np3 n1 n3 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ as Np1
Nn3 n1 n3 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ as Nn1

* wires
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_vring vring vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_hdr_on hdr_on vss {0.15f*wire_scale}

.ends ring
