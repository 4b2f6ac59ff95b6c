moltick DCO tuning

* Include
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ring.sp
.include ../spice/prop_bank.sp
.include ../spice/fine_bank.sp
.include ../spice/band_bank.sp
.include ../spice/dco.sp

* Options
.option method=trap

* Parameters
* Corner for a run on its own. Remove these lines when a header ahead of the deck sets the corner,
* because ngspice keeps the last .param of a name.
.param vdd=0.7 cap_scale=1.0 wire_scale=1.0
.temp 25
.param band_code=4 fine_code=64

* Force
Vdd vdd 0 {vdd}
Vss vss 0 0

* DCO supply through its own meter. ngspice reads a node named like a .param as that parameter
* from the 100th node of an instance line on, so the DCO port must not see a net called vdd.
Vdco vdd vdd_dco 0

* header bias as in the current reference
Nbias hdr_bias hdr_bias vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Ibias hdr_bias vss 10u
Voff off_drive vss 0
Roff off_drive hdr_off 1k

* proportional path at rest, weight 4
Vup up_drive vss 0
Rup up_drive up 1k
Vdn dn_drive vss 0
Rdn dn_drive dn 1k
Vw0 w0_drive vss 0
Rw0 w0_drive w0 1k
Vw1 w1_drive vss 0
Rw1 w1_drive w1 1k
Vw2 w2_drive vss {vdd}
Rw2 w2_drive w2 1k

* band code
Vband0 band0_drive vss {vdd*(floor(band_code/1) - 2*floor(band_code/2))}
Rband0 band0_drive band0 1k
Vband1 band1_drive vss {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Rband1 band1_drive band1 1k
Vband2 band2_drive vss {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Rband2 band2_drive band2 1k
Vband3 band3_drive vss {vdd*floor(band_code/8)}
Rband3 band3_drive band3 1k

* fine code, thermometer
Vfine0 fine0_drive vss {fine_code > 0 ? vdd : 0}
Rfine0 fine0_drive fine0 1k
Vfine1 fine1_drive vss {fine_code > 1 ? vdd : 0}
Rfine1 fine1_drive fine1 1k
Vfine2 fine2_drive vss {fine_code > 2 ? vdd : 0}
Rfine2 fine2_drive fine2 1k
Vfine3 fine3_drive vss {fine_code > 3 ? vdd : 0}
Rfine3 fine3_drive fine3 1k
Vfine4 fine4_drive vss {fine_code > 4 ? vdd : 0}
Rfine4 fine4_drive fine4 1k
Vfine5 fine5_drive vss {fine_code > 5 ? vdd : 0}
Rfine5 fine5_drive fine5 1k
Vfine6 fine6_drive vss {fine_code > 6 ? vdd : 0}
Rfine6 fine6_drive fine6 1k
Vfine7 fine7_drive vss {fine_code > 7 ? vdd : 0}
Rfine7 fine7_drive fine7 1k
Vfine8 fine8_drive vss {fine_code > 8 ? vdd : 0}
Rfine8 fine8_drive fine8 1k
Vfine9 fine9_drive vss {fine_code > 9 ? vdd : 0}
Rfine9 fine9_drive fine9 1k
Vfine10 fine10_drive vss {fine_code > 10 ? vdd : 0}
Rfine10 fine10_drive fine10 1k
Vfine11 fine11_drive vss {fine_code > 11 ? vdd : 0}
Rfine11 fine11_drive fine11 1k
Vfine12 fine12_drive vss {fine_code > 12 ? vdd : 0}
Rfine12 fine12_drive fine12 1k
Vfine13 fine13_drive vss {fine_code > 13 ? vdd : 0}
Rfine13 fine13_drive fine13 1k
Vfine14 fine14_drive vss {fine_code > 14 ? vdd : 0}
Rfine14 fine14_drive fine14 1k
Vfine15 fine15_drive vss {fine_code > 15 ? vdd : 0}
Rfine15 fine15_drive fine15 1k
Vfine16 fine16_drive vss {fine_code > 16 ? vdd : 0}
Rfine16 fine16_drive fine16 1k
Vfine17 fine17_drive vss {fine_code > 17 ? vdd : 0}
Rfine17 fine17_drive fine17 1k
Vfine18 fine18_drive vss {fine_code > 18 ? vdd : 0}
Rfine18 fine18_drive fine18 1k
Vfine19 fine19_drive vss {fine_code > 19 ? vdd : 0}
Rfine19 fine19_drive fine19 1k
Vfine20 fine20_drive vss {fine_code > 20 ? vdd : 0}
Rfine20 fine20_drive fine20 1k
Vfine21 fine21_drive vss {fine_code > 21 ? vdd : 0}
Rfine21 fine21_drive fine21 1k
Vfine22 fine22_drive vss {fine_code > 22 ? vdd : 0}
Rfine22 fine22_drive fine22 1k
Vfine23 fine23_drive vss {fine_code > 23 ? vdd : 0}
Rfine23 fine23_drive fine23 1k
Vfine24 fine24_drive vss {fine_code > 24 ? vdd : 0}
Rfine24 fine24_drive fine24 1k
Vfine25 fine25_drive vss {fine_code > 25 ? vdd : 0}
Rfine25 fine25_drive fine25 1k
Vfine26 fine26_drive vss {fine_code > 26 ? vdd : 0}
Rfine26 fine26_drive fine26 1k
Vfine27 fine27_drive vss {fine_code > 27 ? vdd : 0}
Rfine27 fine27_drive fine27 1k
Vfine28 fine28_drive vss {fine_code > 28 ? vdd : 0}
Rfine28 fine28_drive fine28 1k
Vfine29 fine29_drive vss {fine_code > 29 ? vdd : 0}
Rfine29 fine29_drive fine29 1k
Vfine30 fine30_drive vss {fine_code > 30 ? vdd : 0}
Rfine30 fine30_drive fine30 1k
Vfine31 fine31_drive vss {fine_code > 31 ? vdd : 0}
Rfine31 fine31_drive fine31 1k
Vfine32 fine32_drive vss {fine_code > 32 ? vdd : 0}
Rfine32 fine32_drive fine32 1k
Vfine33 fine33_drive vss {fine_code > 33 ? vdd : 0}
Rfine33 fine33_drive fine33 1k
Vfine34 fine34_drive vss {fine_code > 34 ? vdd : 0}
Rfine34 fine34_drive fine34 1k
Vfine35 fine35_drive vss {fine_code > 35 ? vdd : 0}
Rfine35 fine35_drive fine35 1k
Vfine36 fine36_drive vss {fine_code > 36 ? vdd : 0}
Rfine36 fine36_drive fine36 1k
Vfine37 fine37_drive vss {fine_code > 37 ? vdd : 0}
Rfine37 fine37_drive fine37 1k
Vfine38 fine38_drive vss {fine_code > 38 ? vdd : 0}
Rfine38 fine38_drive fine38 1k
Vfine39 fine39_drive vss {fine_code > 39 ? vdd : 0}
Rfine39 fine39_drive fine39 1k
Vfine40 fine40_drive vss {fine_code > 40 ? vdd : 0}
Rfine40 fine40_drive fine40 1k
Vfine41 fine41_drive vss {fine_code > 41 ? vdd : 0}
Rfine41 fine41_drive fine41 1k
Vfine42 fine42_drive vss {fine_code > 42 ? vdd : 0}
Rfine42 fine42_drive fine42 1k
Vfine43 fine43_drive vss {fine_code > 43 ? vdd : 0}
Rfine43 fine43_drive fine43 1k
Vfine44 fine44_drive vss {fine_code > 44 ? vdd : 0}
Rfine44 fine44_drive fine44 1k
Vfine45 fine45_drive vss {fine_code > 45 ? vdd : 0}
Rfine45 fine45_drive fine45 1k
Vfine46 fine46_drive vss {fine_code > 46 ? vdd : 0}
Rfine46 fine46_drive fine46 1k
Vfine47 fine47_drive vss {fine_code > 47 ? vdd : 0}
Rfine47 fine47_drive fine47 1k
Vfine48 fine48_drive vss {fine_code > 48 ? vdd : 0}
Rfine48 fine48_drive fine48 1k
Vfine49 fine49_drive vss {fine_code > 49 ? vdd : 0}
Rfine49 fine49_drive fine49 1k
Vfine50 fine50_drive vss {fine_code > 50 ? vdd : 0}
Rfine50 fine50_drive fine50 1k
Vfine51 fine51_drive vss {fine_code > 51 ? vdd : 0}
Rfine51 fine51_drive fine51 1k
Vfine52 fine52_drive vss {fine_code > 52 ? vdd : 0}
Rfine52 fine52_drive fine52 1k
Vfine53 fine53_drive vss {fine_code > 53 ? vdd : 0}
Rfine53 fine53_drive fine53 1k
Vfine54 fine54_drive vss {fine_code > 54 ? vdd : 0}
Rfine54 fine54_drive fine54 1k
Vfine55 fine55_drive vss {fine_code > 55 ? vdd : 0}
Rfine55 fine55_drive fine55 1k
Vfine56 fine56_drive vss {fine_code > 56 ? vdd : 0}
Rfine56 fine56_drive fine56 1k
Vfine57 fine57_drive vss {fine_code > 57 ? vdd : 0}
Rfine57 fine57_drive fine57 1k
Vfine58 fine58_drive vss {fine_code > 58 ? vdd : 0}
Rfine58 fine58_drive fine58 1k
Vfine59 fine59_drive vss {fine_code > 59 ? vdd : 0}
Rfine59 fine59_drive fine59 1k
Vfine60 fine60_drive vss {fine_code > 60 ? vdd : 0}
Rfine60 fine60_drive fine60 1k
Vfine61 fine61_drive vss {fine_code > 61 ? vdd : 0}
Rfine61 fine61_drive fine61 1k
Vfine62 fine62_drive vss {fine_code > 62 ? vdd : 0}
Rfine62 fine62_drive fine62 1k
Vfine63 fine63_drive vss {fine_code > 63 ? vdd : 0}
Rfine63 fine63_drive fine63 1k
Vfine64 fine64_drive vss {fine_code > 64 ? vdd : 0}
Rfine64 fine64_drive fine64 1k
Vfine65 fine65_drive vss {fine_code > 65 ? vdd : 0}
Rfine65 fine65_drive fine65 1k
Vfine66 fine66_drive vss {fine_code > 66 ? vdd : 0}
Rfine66 fine66_drive fine66 1k
Vfine67 fine67_drive vss {fine_code > 67 ? vdd : 0}
Rfine67 fine67_drive fine67 1k
Vfine68 fine68_drive vss {fine_code > 68 ? vdd : 0}
Rfine68 fine68_drive fine68 1k
Vfine69 fine69_drive vss {fine_code > 69 ? vdd : 0}
Rfine69 fine69_drive fine69 1k
Vfine70 fine70_drive vss {fine_code > 70 ? vdd : 0}
Rfine70 fine70_drive fine70 1k
Vfine71 fine71_drive vss {fine_code > 71 ? vdd : 0}
Rfine71 fine71_drive fine71 1k
Vfine72 fine72_drive vss {fine_code > 72 ? vdd : 0}
Rfine72 fine72_drive fine72 1k
Vfine73 fine73_drive vss {fine_code > 73 ? vdd : 0}
Rfine73 fine73_drive fine73 1k
Vfine74 fine74_drive vss {fine_code > 74 ? vdd : 0}
Rfine74 fine74_drive fine74 1k
Vfine75 fine75_drive vss {fine_code > 75 ? vdd : 0}
Rfine75 fine75_drive fine75 1k
Vfine76 fine76_drive vss {fine_code > 76 ? vdd : 0}
Rfine76 fine76_drive fine76 1k
Vfine77 fine77_drive vss {fine_code > 77 ? vdd : 0}
Rfine77 fine77_drive fine77 1k
Vfine78 fine78_drive vss {fine_code > 78 ? vdd : 0}
Rfine78 fine78_drive fine78 1k
Vfine79 fine79_drive vss {fine_code > 79 ? vdd : 0}
Rfine79 fine79_drive fine79 1k
Vfine80 fine80_drive vss {fine_code > 80 ? vdd : 0}
Rfine80 fine80_drive fine80 1k
Vfine81 fine81_drive vss {fine_code > 81 ? vdd : 0}
Rfine81 fine81_drive fine81 1k
Vfine82 fine82_drive vss {fine_code > 82 ? vdd : 0}
Rfine82 fine82_drive fine82 1k
Vfine83 fine83_drive vss {fine_code > 83 ? vdd : 0}
Rfine83 fine83_drive fine83 1k
Vfine84 fine84_drive vss {fine_code > 84 ? vdd : 0}
Rfine84 fine84_drive fine84 1k
Vfine85 fine85_drive vss {fine_code > 85 ? vdd : 0}
Rfine85 fine85_drive fine85 1k
Vfine86 fine86_drive vss {fine_code > 86 ? vdd : 0}
Rfine86 fine86_drive fine86 1k
Vfine87 fine87_drive vss {fine_code > 87 ? vdd : 0}
Rfine87 fine87_drive fine87 1k
Vfine88 fine88_drive vss {fine_code > 88 ? vdd : 0}
Rfine88 fine88_drive fine88 1k
Vfine89 fine89_drive vss {fine_code > 89 ? vdd : 0}
Rfine89 fine89_drive fine89 1k
Vfine90 fine90_drive vss {fine_code > 90 ? vdd : 0}
Rfine90 fine90_drive fine90 1k
Vfine91 fine91_drive vss {fine_code > 91 ? vdd : 0}
Rfine91 fine91_drive fine91 1k
Vfine92 fine92_drive vss {fine_code > 92 ? vdd : 0}
Rfine92 fine92_drive fine92 1k
Vfine93 fine93_drive vss {fine_code > 93 ? vdd : 0}
Rfine93 fine93_drive fine93 1k
Vfine94 fine94_drive vss {fine_code > 94 ? vdd : 0}
Rfine94 fine94_drive fine94 1k
Vfine95 fine95_drive vss {fine_code > 95 ? vdd : 0}
Rfine95 fine95_drive fine95 1k
Vfine96 fine96_drive vss {fine_code > 96 ? vdd : 0}
Rfine96 fine96_drive fine96 1k
Vfine97 fine97_drive vss {fine_code > 97 ? vdd : 0}
Rfine97 fine97_drive fine97 1k
Vfine98 fine98_drive vss {fine_code > 98 ? vdd : 0}
Rfine98 fine98_drive fine98 1k
Vfine99 fine99_drive vss {fine_code > 99 ? vdd : 0}
Rfine99 fine99_drive fine99 1k
Vfine100 fine100_drive vss {fine_code > 100 ? vdd : 0}
Rfine100 fine100_drive fine100 1k
Vfine101 fine101_drive vss {fine_code > 101 ? vdd : 0}
Rfine101 fine101_drive fine101 1k
Vfine102 fine102_drive vss {fine_code > 102 ? vdd : 0}
Rfine102 fine102_drive fine102 1k
Vfine103 fine103_drive vss {fine_code > 103 ? vdd : 0}
Rfine103 fine103_drive fine103 1k
Vfine104 fine104_drive vss {fine_code > 104 ? vdd : 0}
Rfine104 fine104_drive fine104 1k
Vfine105 fine105_drive vss {fine_code > 105 ? vdd : 0}
Rfine105 fine105_drive fine105 1k
Vfine106 fine106_drive vss {fine_code > 106 ? vdd : 0}
Rfine106 fine106_drive fine106 1k
Vfine107 fine107_drive vss {fine_code > 107 ? vdd : 0}
Rfine107 fine107_drive fine107 1k
Vfine108 fine108_drive vss {fine_code > 108 ? vdd : 0}
Rfine108 fine108_drive fine108 1k
Vfine109 fine109_drive vss {fine_code > 109 ? vdd : 0}
Rfine109 fine109_drive fine109 1k
Vfine110 fine110_drive vss {fine_code > 110 ? vdd : 0}
Rfine110 fine110_drive fine110 1k
Vfine111 fine111_drive vss {fine_code > 111 ? vdd : 0}
Rfine111 fine111_drive fine111 1k
Vfine112 fine112_drive vss {fine_code > 112 ? vdd : 0}
Rfine112 fine112_drive fine112 1k
Vfine113 fine113_drive vss {fine_code > 113 ? vdd : 0}
Rfine113 fine113_drive fine113 1k
Vfine114 fine114_drive vss {fine_code > 114 ? vdd : 0}
Rfine114 fine114_drive fine114 1k
Vfine115 fine115_drive vss {fine_code > 115 ? vdd : 0}
Rfine115 fine115_drive fine115 1k
Vfine116 fine116_drive vss {fine_code > 116 ? vdd : 0}
Rfine116 fine116_drive fine116 1k
Vfine117 fine117_drive vss {fine_code > 117 ? vdd : 0}
Rfine117 fine117_drive fine117 1k
Vfine118 fine118_drive vss {fine_code > 118 ? vdd : 0}
Rfine118 fine118_drive fine118 1k
Vfine119 fine119_drive vss {fine_code > 119 ? vdd : 0}
Rfine119 fine119_drive fine119 1k
Vfine120 fine120_drive vss {fine_code > 120 ? vdd : 0}
Rfine120 fine120_drive fine120 1k
Vfine121 fine121_drive vss {fine_code > 121 ? vdd : 0}
Rfine121 fine121_drive fine121 1k
Vfine122 fine122_drive vss {fine_code > 122 ? vdd : 0}
Rfine122 fine122_drive fine122 1k
Vfine123 fine123_drive vss {fine_code > 123 ? vdd : 0}
Rfine123 fine123_drive fine123 1k
Vfine124 fine124_drive vss {fine_code > 124 ? vdd : 0}
Rfine124 fine124_drive fine124 1k
Vfine125 fine125_drive vss {fine_code > 125 ? vdd : 0}
Rfine125 fine125_drive fine125 1k
Vfine126 fine126_drive vss {fine_code > 126 ? vdd : 0}
Rfine126 fine126_drive fine126 1k
Vfine127 fine127_drive vss {fine_code > 127 ? vdd : 0}
Rfine127 fine127_drive fine127 1k

* DUT
Xdco n1 n2 n3 up dn w0 w1 w2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10
+ fine11 fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24
+ fine25 fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38
+ fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52
+ fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66
+ fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80
+ fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94
+ fine95 fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107
+ fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119
+ fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 band0 band1 band2 band3 hdr_bias
+ hdr_off vdd_dco vss dco

* kick the ring out of its balance point
.ic v(n1)=0 v(n2)={vdd}

* Control
.control

* code point from the parameters
tran 1p 5n
meas tran high max v(n1) from=1n to=5n
meas tran low min v(n1) from=1n to=5n
let mid = (high + low)/2
let t_first = 0
let t_last = 0
meas tran t_first when v(n1)=$&mid rise=1 from=1n
meas tran t_last when v(n1)=$&mid rise=5 from=1n
let f_ghz = 4/(t_last - t_first)/1e9
echo "f_ghz = $&f_ghz"
meas tran supply avg i(Vdco) from=$&t_first to=$&t_last
meas tran volts avg v(vdd) from=$&t_first to=$&t_last
let power_mw = supply*volts*1e3
echo "power_mw = $&power_mw"

* fastest code
alterparam band_code=0
alterparam fine_code=0
reset
tran 1p 5n
meas tran high max v(n1) from=1n to=5n
meas tran low min v(n1) from=1n to=5n
let mid = (high + low)/2
let t_first = 0
let t_last = 0
meas tran t_first when v(n1)=$&mid rise=1 from=1n
meas tran t_last when v(n1)=$&mid rise=5 from=1n
let fmax_ghz = 4/(t_last - t_first)/1e9
echo "fmax_ghz = $&fmax_ghz"

* slowest code
alterparam band_code=15
alterparam fine_code=128
reset
tran 1p 5n
meas tran high max v(n1) from=1n to=5n
meas tran low min v(n1) from=1n to=5n
let mid = (high + low)/2
let t_first = 0
let t_last = 0
meas tran t_first when v(n1)=$&mid rise=1 from=1n
meas tran t_last when v(n1)=$&mid rise=5 from=1n
let fmin_ghz = 4/(t_last - t_first)/1e9
echo "fmin_ghz = $&fmin_ghz"

.endc
.end
