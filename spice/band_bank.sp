* binary band bank, units 1, 2, 4 and 8 on every ring node
.subckt band_bank n1 n2 n3 band0 band1 band2 band3 vdd vss

* n1 units
Cband0_n1 n1 band0_n1 {29.5f*cap_scale}  $ weight 1; a step on all three nodes is 11% of f at 4 GHz
Nband0_n1 band0_n1 band0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fins by weight, Ron*C about 7 ps
Cw_band0_n1 band0_n1 vss {0.15f*wire_scale}
Cband1_n1 n1 band1_n1 {59f*cap_scale}  $ weight 2; a step on all three nodes is 11% of f at 4 GHz
Nband1_n1 band1_n1 band1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fins by weight, Ron*C about 7 ps
Cw_band1_n1 band1_n1 vss {0.15f*wire_scale}
Cband2_n1 n1 band2_n1 {118f*cap_scale}  $ weight 4; a step on all three nodes is 11% of f at 4 GHz
Nband2_n1 band2_n1 band2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ fins by weight, Ron*C about 7 ps
Cw_band2_n1 band2_n1 vss {0.15f*wire_scale}
Cband3_n1 n1 band3_n1 {236f*cap_scale}  $ weight 8; a step on all three nodes is 11% of f at 4 GHz
Nband3_n1 band3_n1 band3 vss vss nmos_lvt l=20n nfin=192 asej=4.224e-14 adej=4.224e-14 psej=13056n pdej=13056n  $ fins by weight, Ron*C about 7 ps
Cw_band3_n1 band3_n1 vss {0.15f*wire_scale}

* n2 units
Cband0_n2 n2 band0_n2 {29.5f*cap_scale}  $ weight 1; a step on all three nodes is 11% of f at 4 GHz
Nband0_n2 band0_n2 band0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fins by weight, Ron*C about 7 ps
Cw_band0_n2 band0_n2 vss {0.15f*wire_scale}
Cband1_n2 n2 band1_n2 {59f*cap_scale}  $ weight 2; a step on all three nodes is 11% of f at 4 GHz
Nband1_n2 band1_n2 band1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fins by weight, Ron*C about 7 ps
Cw_band1_n2 band1_n2 vss {0.15f*wire_scale}
Cband2_n2 n2 band2_n2 {118f*cap_scale}  $ weight 4; a step on all three nodes is 11% of f at 4 GHz
Nband2_n2 band2_n2 band2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ fins by weight, Ron*C about 7 ps
Cw_band2_n2 band2_n2 vss {0.15f*wire_scale}
Cband3_n2 n2 band3_n2 {236f*cap_scale}  $ weight 8; a step on all three nodes is 11% of f at 4 GHz
Nband3_n2 band3_n2 band3 vss vss nmos_lvt l=20n nfin=192 asej=4.224e-14 adej=4.224e-14 psej=13056n pdej=13056n  $ fins by weight, Ron*C about 7 ps
Cw_band3_n2 band3_n2 vss {0.15f*wire_scale}

* n3 units
Cband0_n3 n3 band0_n3 {29.5f*cap_scale}  $ weight 1; a step on all three nodes is 11% of f at 4 GHz
Nband0_n3 band0_n3 band0 vss vss nmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n  $ fins by weight, Ron*C about 7 ps
Cw_band0_n3 band0_n3 vss {0.15f*wire_scale}
Cband1_n3 n3 band1_n3 {59f*cap_scale}  $ weight 2; a step on all three nodes is 11% of f at 4 GHz
Nband1_n3 band1_n3 band1 vss vss nmos_lvt l=20n nfin=48 asej=1.056e-14 adej=1.056e-14 psej=3264n pdej=3264n  $ fins by weight, Ron*C about 7 ps
Cw_band1_n3 band1_n3 vss {0.15f*wire_scale}
Cband2_n3 n3 band2_n3 {118f*cap_scale}  $ weight 4; a step on all three nodes is 11% of f at 4 GHz
Nband2_n3 band2_n3 band2 vss vss nmos_lvt l=20n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n  $ fins by weight, Ron*C about 7 ps
Cw_band2_n3 band2_n3 vss {0.15f*wire_scale}
Cband3_n3 n3 band3_n3 {236f*cap_scale}  $ weight 8; a step on all three nodes is 11% of f at 4 GHz
Nband3_n3 band3_n3 band3 vss vss nmos_lvt l=20n nfin=192 asej=4.224e-14 adej=4.224e-14 psej=13056n pdej=13056n  $ fins by weight, Ron*C about 7 ps
Cw_band3_n3 band3_n3 vss {0.15f*wire_scale}

.ends band_bank
