* moltick output buffer: three tapered inverters from a ring node to clk_out, tap to the first divider
.subckt outbuf in out tap vdd vss

* first stage
Np1 s1 in vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ about 0.4 fF on the ring node
Nn1 s1 in vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ p:n 4:3 balances the edges

* tap to div2, in phase with in and opposite to out
Np4 tap s1 vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ sized for about 1 fF of TSPC clock input
Nn4 tap s1 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ p:n 3:2

* taper to 20 fF
Np2 s2 s1 vdd vdd pmos_lvt l=20n nfin=11 asej=2.42e-15 adej=2.42e-15 psej=748n pdej=748n  $ fanout near 3
Nn2 s2 s1 vss vss nmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ p:n 11:8
Np3 out s2 vdd vdd pmos_lvt l=20n nfin=32 asej=7.04e-15 adej=7.04e-15 psej=2176n pdej=2176n  $ fanout near 3 into 20 fF
Nn3 out s2 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ p:n 4:3

* wires
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_out out vss {0.15f*wire_scale}
Cw_tap tap vss {0.15f*wire_scale}
.ends outbuf
