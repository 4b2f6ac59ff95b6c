* moltick analog top level

.subckt moltick ref en hdr_off hdr_hold iref_en div_rst_n cnt_rst_n clk_out fb clk_sd early
+ n0 n1 n2 w0 w1 w2 band0 band1 band2 band3
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ vdda vss

* ngspice 45 reads a net named vdd on an instance line as the parameter vdd from the
* 100th node on, so the supply is vdda here and in dco.

* reference and feedback compare
xpfd ref fb en up dn early vdda vss pfd

* oscillator with its banks
xiref iref_en hdr_bias hdr_ref vdda vss iref
xdco r1 r2 r3 up dn w0 w1 w2
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14 fine15
+ fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28 fine29 fine30 fine31
+ fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47
+ fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63
+ fine64 fine65 fine66 fine67 fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79
+ fine80 fine81 fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110 fine111
+ fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127
+ band0 band1 band2 band3 hdr_bias hdr_ref hdr_off hdr_hold vdda vss dco

* output and divider chain
* The div2 stages have their own reset, so clk_sd can be counted while the counter is held
* (wake, band search). Standby holds them too, because with the ring stopped their dynamic
* nodes would drift through mid-rail.
xout r1 clk_out tap vdda vss outbuf
xhalf tap div_rst_n half half_b vdda vss div2
xquarter half div_rst_n clk_sd clk_sd_b vdda vss div2
xcount half n0 n1 n2 cnt_rst_n fb vdda vss divcount

.ends moltick
