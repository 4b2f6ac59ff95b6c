* divcount: TSPC Johnson counter, divides clk by 6 + n, reset to zero

.subckt divcount clk n0 n1 n2 rst_n fb vdd vss

* reset polarity
Nnr rst rst_n vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static, minimum
Npr rst rst_n vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* tap decode
* u2 is high for n = 0 and 1, u3 for n = 1 to 3 and u4 for n = 3 and 4. Codes above 4 divide by 10.
Npu2a u2m n1 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static decode, minimum
Npu2b u2 n2 u2m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu2a u2 n1 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu2b u2 n2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npv1a v1m n0 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npv1b v1 n1 v1m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnv1a v1 n0 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnv1b v1 n1 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npu3a u3m n2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npu3b u3 v1 u3m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu3a u3 n2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu3b u3 v1 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npv2a v2 n1 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npv2b v2 n0 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnv2a v2 n1 v2m vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnv2b v2m n0 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npv3 v3 n2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnv3 v3 n2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npu4a u4 v3 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npu4b u4 v2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu4a u4 v3 u4m vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnu4b u4m v2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* feedback into stage 0
Npf1 f1m q2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ one gate per clk cycle, minimum
Npf2 f1m u2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npf3 f2m q3 f1m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npf4 f2m u3 f1m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npf5 d0 q4 f2m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npf6 d0 u4 f2m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf1 d0 q2 f1n vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf2 f1n u2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf3 d0 q3 f3n vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf4 f3n u3 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf5 d0 q4 f5n vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnf6 f5n u4 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* self-correction into stage 2
* Stage 2 loads q1 and (q0 or q2) instead of q1. Any state, such as one left by a change
* of n while counting, then falls into the count cycle within ten clk edges.
Npc1 d2 q1 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum
Npc2 c1m q0 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npc3 d2 q2 c1m vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnc1 d2 q1 c2n vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnc2 c2n q0 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnc3 c2n q2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* count stages
* The count bits alternate in polarity along the chain (q0b, q1, q2, q3b, q4). Stages 0 and 3
* reset with their output high by pulling b low and opening its precharge, so stage 0 leaves
* reset on a clk edge and never on the release itself. Stages 1, 2 and 4 reset with their
* output low, which their inputs already agree with.

* stage 0
Np01 x0 d0 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum, 3.4 GHz is far below the limit
Np02 a0 clk x0 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn01 a0 d0 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np03 p0 rst vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np04 b0 clk p0 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn02 b0 a0 y0 vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ 3 fins so b falls before the output dips at clk rise
Nn03 y0 clk vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn04 b0 rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np05 q0b b0 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn05 q0b clk z0 vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ 2x length slows that dip
Nn06 z0 b0 vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* stage 1, sizes as in stage 0
Np11 x1 q0b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np12 a1 clk x1 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn11 a1 q0b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np13 b1 clk vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn12 b1 a1 y1 vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn13 y1 clk vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Np14 h1 rst vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np15 q1 b1 h1 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn14 q1 rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn15 q1 clk z1 vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn16 z1 b1 vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* stage 2
Np21 x2 d2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np22 a2 clk x2 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn21 a2 d2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np23 b2 clk vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn22 b2 a2 y2 vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn23 y2 clk vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Np24 h2 rst vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np25 q2 b2 h2 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn24 q2 rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn25 q2 clk z2 vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn26 z2 b2 vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* stage 3
Np31 x3 q2 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np32 a3 clk x3 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn31 a3 q2 vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np33 p3 rst vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np34 b3 clk p3 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn32 b3 a3 y3 vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn33 y3 clk vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn34 b3 rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np35 q3b b3 vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn35 q3b clk z3 vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn36 z3 b3 vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* stage 4
Np41 x4 q3b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np42 a4 clk x4 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn41 a4 q3b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np43 b4 clk vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn42 b4 a4 y4 vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nn43 y4 clk vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Np44 h4 rst vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Np45 q4 b4 h4 vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn44 q4 rst vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn45 q4 clk z4 vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nn46 z4 b4 vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* static bits
Npq0 q0 q0b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum
Nnq0 q0 q0b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Npq3 q3 q3b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nnq3 q3 q3b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n

* output
Npo fb q0b vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n  $ 3 and 2 fins drive the PFD and logic inputs with equal edges
Nno fb q0b vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n

* wire loads
Cw_rst rst vss {0.15f*wire_scale}
Cw_u2m u2m vss {0.15f*wire_scale}
Cw_u2 u2 vss {0.15f*wire_scale}
Cw_v1m v1m vss {0.15f*wire_scale}
Cw_v1 v1 vss {0.15f*wire_scale}
Cw_u3m u3m vss {0.15f*wire_scale}
Cw_u3 u3 vss {0.15f*wire_scale}
Cw_v2 v2 vss {0.15f*wire_scale}
Cw_v2m v2m vss {0.15f*wire_scale}
Cw_v3 v3 vss {0.15f*wire_scale}
Cw_u4 u4 vss {0.15f*wire_scale}
Cw_u4m u4m vss {0.15f*wire_scale}
Cw_f1m f1m vss {0.15f*wire_scale}
Cw_f2m f2m vss {0.15f*wire_scale}
Cw_d0 d0 vss {0.15f*wire_scale}
Cw_f1n f1n vss {0.15f*wire_scale}
Cw_f3n f3n vss {0.15f*wire_scale}
Cw_f5n f5n vss {0.15f*wire_scale}
Cw_d2 d2 vss {0.15f*wire_scale}
Cw_c1m c1m vss {0.15f*wire_scale}
Cw_c2n c2n vss {0.15f*wire_scale}
Cw_x0 x0 vss {0.15f*wire_scale}
Cw_a0 a0 vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.15f*wire_scale}
Cw_b0 b0 vss {0.15f*wire_scale}
Cw_y0 y0 vss {0.15f*wire_scale}
Cw_q0b q0b vss {0.15f*wire_scale}
Cw_z0 z0 vss {0.15f*wire_scale}
Cw_x1 x1 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_y1 y1 vss {0.15f*wire_scale}
Cw_h1 h1 vss {0.15f*wire_scale}
Cw_q1 q1 vss {0.15f*wire_scale}
Cw_z1 z1 vss {0.15f*wire_scale}
Cw_x2 x2 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_y2 y2 vss {0.15f*wire_scale}
Cw_h2 h2 vss {0.15f*wire_scale}
Cw_q2 q2 vss {0.15f*wire_scale}
Cw_z2 z2 vss {0.15f*wire_scale}
Cw_x3 x3 vss {0.15f*wire_scale}
Cw_a3 a3 vss {0.15f*wire_scale}
Cw_p3 p3 vss {0.15f*wire_scale}
Cw_b3 b3 vss {0.15f*wire_scale}
Cw_y3 y3 vss {0.15f*wire_scale}
Cw_q3b q3b vss {0.15f*wire_scale}
Cw_z3 z3 vss {0.15f*wire_scale}
Cw_x4 x4 vss {0.15f*wire_scale}
Cw_a4 a4 vss {0.15f*wire_scale}
Cw_b4 b4 vss {0.15f*wire_scale}
Cw_y4 y4 vss {0.15f*wire_scale}
Cw_h4 h4 vss {0.15f*wire_scale}
Cw_q4 q4 vss {0.15f*wire_scale}
Cw_z4 z4 vss {0.15f*wire_scale}
Cw_q0 q0 vss {0.15f*wire_scale}
Cw_q3 q3 vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}

.ends divcount
