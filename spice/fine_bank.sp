* unary fine bank, 128 switched capacitors on the ring nodes
.subckt fine_bank n1 n2 n3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67
+ fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81
+ fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107
+ fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119
+ fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 vdd vss

Cfine0 n1 plate0 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine0 plate0 fine0 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate0 plate0 vss {0.15f*wire_scale}
Cfine1 n2 plate1 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine1 plate1 fine1 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate1 plate1 vss {0.15f*wire_scale}
Cfine2 n3 plate2 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine2 plate2 fine2 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate2 plate2 vss {0.15f*wire_scale}
Cfine3 n1 plate3 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine3 plate3 fine3 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate3 plate3 vss {0.15f*wire_scale}
Cfine4 n2 plate4 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine4 plate4 fine4 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate4 plate4 vss {0.15f*wire_scale}
Cfine5 n3 plate5 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine5 plate5 fine5 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate5 plate5 vss {0.15f*wire_scale}
Cfine6 n1 plate6 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine6 plate6 fine6 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate6 plate6 vss {0.15f*wire_scale}
Cfine7 n2 plate7 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine7 plate7 fine7 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate7 plate7 vss {0.15f*wire_scale}
Cfine8 n3 plate8 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine8 plate8 fine8 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate8 plate8 vss {0.15f*wire_scale}
Cfine9 n1 plate9 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine9 plate9 fine9 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate9 plate9 vss {0.15f*wire_scale}
Cfine10 n2 plate10 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine10 plate10 fine10 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate10 plate10 vss {0.15f*wire_scale}
Cfine11 n3 plate11 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine11 plate11 fine11 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate11 plate11 vss {0.15f*wire_scale}
Cfine12 n1 plate12 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine12 plate12 fine12 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate12 plate12 vss {0.15f*wire_scale}
Cfine13 n2 plate13 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine13 plate13 fine13 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate13 plate13 vss {0.15f*wire_scale}
Cfine14 n3 plate14 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine14 plate14 fine14 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate14 plate14 vss {0.15f*wire_scale}
Cfine15 n1 plate15 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine15 plate15 fine15 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate15 plate15 vss {0.15f*wire_scale}
Cfine16 n2 plate16 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine16 plate16 fine16 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate16 plate16 vss {0.15f*wire_scale}
Cfine17 n3 plate17 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine17 plate17 fine17 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate17 plate17 vss {0.15f*wire_scale}
Cfine18 n1 plate18 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine18 plate18 fine18 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate18 plate18 vss {0.15f*wire_scale}
Cfine19 n2 plate19 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine19 plate19 fine19 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate19 plate19 vss {0.15f*wire_scale}
Cfine20 n3 plate20 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine20 plate20 fine20 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate20 plate20 vss {0.15f*wire_scale}
Cfine21 n1 plate21 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine21 plate21 fine21 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate21 plate21 vss {0.15f*wire_scale}
Cfine22 n2 plate22 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine22 plate22 fine22 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate22 plate22 vss {0.15f*wire_scale}
Cfine23 n3 plate23 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine23 plate23 fine23 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate23 plate23 vss {0.15f*wire_scale}
Cfine24 n1 plate24 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine24 plate24 fine24 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate24 plate24 vss {0.15f*wire_scale}
Cfine25 n2 plate25 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine25 plate25 fine25 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate25 plate25 vss {0.15f*wire_scale}
Cfine26 n3 plate26 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine26 plate26 fine26 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate26 plate26 vss {0.15f*wire_scale}
Cfine27 n1 plate27 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine27 plate27 fine27 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate27 plate27 vss {0.15f*wire_scale}
Cfine28 n2 plate28 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine28 plate28 fine28 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate28 plate28 vss {0.15f*wire_scale}
Cfine29 n3 plate29 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine29 plate29 fine29 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate29 plate29 vss {0.15f*wire_scale}
Cfine30 n1 plate30 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine30 plate30 fine30 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate30 plate30 vss {0.15f*wire_scale}
Cfine31 n2 plate31 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine31 plate31 fine31 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate31 plate31 vss {0.15f*wire_scale}
Cfine32 n3 plate32 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine32 plate32 fine32 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate32 plate32 vss {0.15f*wire_scale}
Cfine33 n1 plate33 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine33 plate33 fine33 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate33 plate33 vss {0.15f*wire_scale}
Cfine34 n2 plate34 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine34 plate34 fine34 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate34 plate34 vss {0.15f*wire_scale}
Cfine35 n3 plate35 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine35 plate35 fine35 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate35 plate35 vss {0.15f*wire_scale}
Cfine36 n1 plate36 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine36 plate36 fine36 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate36 plate36 vss {0.15f*wire_scale}
Cfine37 n2 plate37 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine37 plate37 fine37 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate37 plate37 vss {0.15f*wire_scale}
Cfine38 n3 plate38 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine38 plate38 fine38 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate38 plate38 vss {0.15f*wire_scale}
Cfine39 n1 plate39 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine39 plate39 fine39 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate39 plate39 vss {0.15f*wire_scale}
Cfine40 n2 plate40 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine40 plate40 fine40 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate40 plate40 vss {0.15f*wire_scale}
Cfine41 n3 plate41 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine41 plate41 fine41 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate41 plate41 vss {0.15f*wire_scale}
Cfine42 n1 plate42 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine42 plate42 fine42 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate42 plate42 vss {0.15f*wire_scale}
Cfine43 n2 plate43 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine43 plate43 fine43 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate43 plate43 vss {0.15f*wire_scale}
Cfine44 n3 plate44 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine44 plate44 fine44 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate44 plate44 vss {0.15f*wire_scale}
Cfine45 n1 plate45 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine45 plate45 fine45 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate45 plate45 vss {0.15f*wire_scale}
Cfine46 n2 plate46 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine46 plate46 fine46 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate46 plate46 vss {0.15f*wire_scale}
Cfine47 n3 plate47 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine47 plate47 fine47 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate47 plate47 vss {0.15f*wire_scale}
Cfine48 n1 plate48 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine48 plate48 fine48 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate48 plate48 vss {0.15f*wire_scale}
Cfine49 n2 plate49 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine49 plate49 fine49 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate49 plate49 vss {0.15f*wire_scale}
Cfine50 n3 plate50 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine50 plate50 fine50 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate50 plate50 vss {0.15f*wire_scale}
Cfine51 n1 plate51 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine51 plate51 fine51 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate51 plate51 vss {0.15f*wire_scale}
Cfine52 n2 plate52 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine52 plate52 fine52 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate52 plate52 vss {0.15f*wire_scale}
Cfine53 n3 plate53 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine53 plate53 fine53 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate53 plate53 vss {0.15f*wire_scale}
Cfine54 n1 plate54 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine54 plate54 fine54 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate54 plate54 vss {0.15f*wire_scale}
Cfine55 n2 plate55 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine55 plate55 fine55 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate55 plate55 vss {0.15f*wire_scale}
Cfine56 n3 plate56 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine56 plate56 fine56 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate56 plate56 vss {0.15f*wire_scale}
Cfine57 n1 plate57 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine57 plate57 fine57 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate57 plate57 vss {0.15f*wire_scale}
Cfine58 n2 plate58 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine58 plate58 fine58 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate58 plate58 vss {0.15f*wire_scale}
Cfine59 n3 plate59 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine59 plate59 fine59 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate59 plate59 vss {0.15f*wire_scale}
Cfine60 n1 plate60 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine60 plate60 fine60 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate60 plate60 vss {0.15f*wire_scale}
Cfine61 n2 plate61 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine61 plate61 fine61 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate61 plate61 vss {0.15f*wire_scale}
Cfine62 n3 plate62 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine62 plate62 fine62 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate62 plate62 vss {0.15f*wire_scale}
Cfine63 n1 plate63 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine63 plate63 fine63 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate63 plate63 vss {0.15f*wire_scale}
Cfine64 n2 plate64 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine64 plate64 fine64 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate64 plate64 vss {0.15f*wire_scale}
Cfine65 n3 plate65 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine65 plate65 fine65 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate65 plate65 vss {0.15f*wire_scale}
Cfine66 n1 plate66 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine66 plate66 fine66 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate66 plate66 vss {0.15f*wire_scale}
Cfine67 n2 plate67 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine67 plate67 fine67 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate67 plate67 vss {0.15f*wire_scale}
Cfine68 n3 plate68 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine68 plate68 fine68 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate68 plate68 vss {0.15f*wire_scale}
Cfine69 n1 plate69 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine69 plate69 fine69 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate69 plate69 vss {0.15f*wire_scale}
Cfine70 n2 plate70 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine70 plate70 fine70 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate70 plate70 vss {0.15f*wire_scale}
Cfine71 n3 plate71 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine71 plate71 fine71 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate71 plate71 vss {0.15f*wire_scale}
Cfine72 n1 plate72 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine72 plate72 fine72 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate72 plate72 vss {0.15f*wire_scale}
Cfine73 n2 plate73 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine73 plate73 fine73 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate73 plate73 vss {0.15f*wire_scale}
Cfine74 n3 plate74 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine74 plate74 fine74 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate74 plate74 vss {0.15f*wire_scale}
Cfine75 n1 plate75 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine75 plate75 fine75 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate75 plate75 vss {0.15f*wire_scale}
Cfine76 n2 plate76 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine76 plate76 fine76 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate76 plate76 vss {0.15f*wire_scale}
Cfine77 n3 plate77 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine77 plate77 fine77 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate77 plate77 vss {0.15f*wire_scale}
Cfine78 n1 plate78 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine78 plate78 fine78 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate78 plate78 vss {0.15f*wire_scale}
Cfine79 n2 plate79 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine79 plate79 fine79 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate79 plate79 vss {0.15f*wire_scale}
Cfine80 n3 plate80 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine80 plate80 fine80 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate80 plate80 vss {0.15f*wire_scale}
Cfine81 n1 plate81 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine81 plate81 fine81 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate81 plate81 vss {0.15f*wire_scale}
Cfine82 n2 plate82 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine82 plate82 fine82 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate82 plate82 vss {0.15f*wire_scale}
Cfine83 n3 plate83 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine83 plate83 fine83 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate83 plate83 vss {0.15f*wire_scale}
Cfine84 n1 plate84 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine84 plate84 fine84 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate84 plate84 vss {0.15f*wire_scale}
Cfine85 n2 plate85 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine85 plate85 fine85 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate85 plate85 vss {0.15f*wire_scale}
Cfine86 n3 plate86 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine86 plate86 fine86 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate86 plate86 vss {0.15f*wire_scale}
Cfine87 n1 plate87 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine87 plate87 fine87 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate87 plate87 vss {0.15f*wire_scale}
Cfine88 n2 plate88 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine88 plate88 fine88 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate88 plate88 vss {0.15f*wire_scale}
Cfine89 n3 plate89 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine89 plate89 fine89 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate89 plate89 vss {0.15f*wire_scale}
Cfine90 n1 plate90 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine90 plate90 fine90 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate90 plate90 vss {0.15f*wire_scale}
Cfine91 n2 plate91 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine91 plate91 fine91 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate91 plate91 vss {0.15f*wire_scale}
Cfine92 n3 plate92 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine92 plate92 fine92 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate92 plate92 vss {0.15f*wire_scale}
Cfine93 n1 plate93 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine93 plate93 fine93 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate93 plate93 vss {0.15f*wire_scale}
Cfine94 n2 plate94 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine94 plate94 fine94 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate94 plate94 vss {0.15f*wire_scale}
Cfine95 n3 plate95 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine95 plate95 fine95 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate95 plate95 vss {0.15f*wire_scale}
Cfine96 n1 plate96 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine96 plate96 fine96 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate96 plate96 vss {0.15f*wire_scale}
Cfine97 n2 plate97 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine97 plate97 fine97 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate97 plate97 vss {0.15f*wire_scale}
Cfine98 n3 plate98 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine98 plate98 fine98 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate98 plate98 vss {0.15f*wire_scale}
Cfine99 n1 plate99 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine99 plate99 fine99 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate99 plate99 vss {0.15f*wire_scale}
Cfine100 n2 plate100 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine100 plate100 fine100 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate100 plate100 vss {0.15f*wire_scale}
Cfine101 n3 plate101 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine101 plate101 fine101 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate101 plate101 vss {0.15f*wire_scale}
Cfine102 n1 plate102 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine102 plate102 fine102 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate102 plate102 vss {0.15f*wire_scale}
Cfine103 n2 plate103 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine103 plate103 fine103 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate103 plate103 vss {0.15f*wire_scale}
Cfine104 n3 plate104 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine104 plate104 fine104 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate104 plate104 vss {0.15f*wire_scale}
Cfine105 n1 plate105 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine105 plate105 fine105 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate105 plate105 vss {0.15f*wire_scale}
Cfine106 n2 plate106 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine106 plate106 fine106 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate106 plate106 vss {0.15f*wire_scale}
Cfine107 n3 plate107 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine107 plate107 fine107 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate107 plate107 vss {0.15f*wire_scale}
Cfine108 n1 plate108 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine108 plate108 fine108 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate108 plate108 vss {0.15f*wire_scale}
Cfine109 n2 plate109 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine109 plate109 fine109 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate109 plate109 vss {0.15f*wire_scale}
Cfine110 n3 plate110 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine110 plate110 fine110 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate110 plate110 vss {0.15f*wire_scale}
Cfine111 n1 plate111 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine111 plate111 fine111 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate111 plate111 vss {0.15f*wire_scale}
Cfine112 n2 plate112 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine112 plate112 fine112 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate112 plate112 vss {0.15f*wire_scale}
Cfine113 n3 plate113 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine113 plate113 fine113 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate113 plate113 vss {0.15f*wire_scale}
Cfine114 n1 plate114 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine114 plate114 fine114 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate114 plate114 vss {0.15f*wire_scale}
Cfine115 n2 plate115 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine115 plate115 fine115 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate115 plate115 vss {0.15f*wire_scale}
Cfine116 n3 plate116 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine116 plate116 fine116 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate116 plate116 vss {0.15f*wire_scale}
Cfine117 n1 plate117 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine117 plate117 fine117 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate117 plate117 vss {0.15f*wire_scale}
Cfine118 n2 plate118 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine118 plate118 fine118 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate118 plate118 vss {0.15f*wire_scale}
Cfine119 n3 plate119 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine119 plate119 fine119 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate119 plate119 vss {0.15f*wire_scale}
Cfine120 n1 plate120 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine120 plate120 fine120 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate120 plate120 vss {0.15f*wire_scale}
Cfine121 n2 plate121 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine121 plate121 fine121 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate121 plate121 vss {0.15f*wire_scale}
Cfine122 n3 plate122 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine122 plate122 fine122 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate122 plate122 vss {0.15f*wire_scale}
Cfine123 n1 plate123 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine123 plate123 fine123 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate123 plate123 vss {0.15f*wire_scale}
Cfine124 n2 plate124 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine124 plate124 fine124 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate124 plate124 vss {0.15f*wire_scale}
Cfine125 n3 plate125 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine125 plate125 fine125 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate125 plate125 vss {0.15f*wire_scale}
Cfine126 n1 plate126 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine126 plate126 fine126 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate126 plate126 vss {0.15f*wire_scale}
Cfine127 n2 plate127 {1.6f*cap_scale}  $ 0.19% of f at 4 GHz
Nfine127 plate127 fine127 vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ Ron*C about 4 ps
Cw_plate127 plate127 vss {0.15f*wire_scale}

.ends fine_bank
