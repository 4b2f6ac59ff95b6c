* div2: TSPC toggle stage, divides clk by 2, reset holds q low

.subckt div2 clk rst_n q qb vdd vss

* reset polarity
Nnr rst rst_n vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static, minimum
Npr rst rst_n vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* input latch, open while clk is low
Np1 x o vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ 2 fins for the two-PMOS stack, toggles past 14 GHz at ss
Np2 a clk x vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn1 a o vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum

* precharged stage
* Reset pulls b low and opens its precharge, so the stage leaves reset on a clk edge.
Np3 p rst vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ 2 fins, precharge within a 75 ps low phase
Np4 b clk p vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn2 b a y vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ 2 fins, b falls before the output stage acts
Nn3 y clk vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nn4 b rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum

* output stage, o is the inverted state
Np5 o b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, light load
Nn5 o clk z vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn6 z b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* output buffers
Np7 q o vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ 3 and 2 fins drive the counter and a second div2 with 15 to 20 ps edges
Nn7 q o vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Np8 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, qb is a spare phase
Nn8 qb q vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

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
