* three-stage inverter ring with PMOS header and standby switch
.subckt ring n1 n2 n3 hdr_bias hdr_off vdd vss

* header and standby switch
Nheader vhdr hdr_bias vdd vdd pmos_lvt l=20n nfin=1000 asej=2.2e-13 adej=2.2e-13 psej=68000n pdej=68000n  $ same length as the 2-fin iref diode; about 45 mV drop at 4 GHz tt
Nstandby vring hdr_off vhdr vdd pmos_lvt l=20n nfin=700 asej=1.54e-13 adej=1.54e-13 psej=47600n pdej=47600n  $ about 20 mV drop at 2 mA

* stages
Np1 n2 n1 vring vdd pmos_lvt l=40n nfin=182 asej=4.004e-14 adej=4.004e-14 psej=12376n pdej=12376n  $ 2x length for flicker; 182 fins match the NMOS edge
Nn1 n2 n1 vss vss nmos_lvt l=40n nfin=140 asej=3.08e-14 adej=3.08e-14 psej=9520n pdej=9520n  $ 2x length for flicker; 140 fins set 42 ps into 260 fF
Np2 n3 n2 vring vdd pmos_lvt l=40n nfin=182 asej=4.004e-14 adej=4.004e-14 psej=12376n pdej=12376n  $ as Np1
Nn2 n3 n2 vss vss nmos_lvt l=40n nfin=140 asej=3.08e-14 adej=3.08e-14 psej=9520n pdej=9520n  $ as Nn1
Np3 n1 n3 vring vdd pmos_lvt l=40n nfin=182 asej=4.004e-14 adej=4.004e-14 psej=12376n pdej=12376n  $ as Np1
Nn3 n1 n3 vss vss nmos_lvt l=40n nfin=140 asej=3.08e-14 adej=3.08e-14 psej=9520n pdej=9520n  $ as Nn1

* wires
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_vhdr vhdr vss {0.15f*wire_scale}
Cw_vring vring vss {0.15f*wire_scale}

.ends ring
