* div2: TSPC toggle divide-by-2 with asynchronous reset

.subckt div2 clk rst_n q qb vdd vss

* reset polarity
Nnr rst rst_n vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npr rst rst_n vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* input latch, open while clk is low
Np1 x o vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Np2 a clk x vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn1 a o vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* precharged stage
* Reset pulls b low and opens its precharge, so the stage leaves reset only on a clk edge.
Np3 p rst vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Np4 b clk p vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn2 b a y vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn3 y clk vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn4 b rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* output stage, o is the inverted state
Np5 o b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn5 o clk z vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn6 z b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* output buffers
Nn7 q o vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Np7 q o vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn8 qb q vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np8 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* wire loads
Cw_rst rst vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_p p vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_y y vss {0.15f*wire_scale}
Cw_o o vss {0.15f*wire_scale}
Cw_z z vss {0.15f*wire_scale}
Cw_q q vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}

.ends div2
