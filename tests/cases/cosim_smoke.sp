moltick logic through d_cosim, fine code stepping up and down
* Run from the repository root after 'make cosim'.

* Options
.option method=trap

* Parameters
.param vdd=0.7
.temp 25

* Force
vdd vdd 0 {vdd}
vref ref_src 0 pulse(0 {vdd} 0 15p 15p 1985p 4n)
vfb fb_src 0 pulse(0 {vdd} 1.5n 15p 15p 1985p 4n)
vsd sd_src 0 pulse(0 {vdd} 0.3n 15p 15p 485p 1n)
vearly early_src 0 pwl(0 {vdd} 30n {vdd} 30.015n 0)
vrst rst_src 0 pwl(0 0 3n 0 3.015n {vdd})

rref ref_src clk_ref 1k
rfb fb_src clk_fb 1k
rsd sd_src clk_sd 1k
rearly early_src early 1k
rrst rst_src rst_n 1k
cref clk_ref 0 1f
cfb clk_fb 0 1f
csd clk_sd 0 1f
cearly early 0 1f
crst rst_n 0 1f

ain [clk_ref clk_fb clk_sd early rst_n] [ref_d fb_d sd_d early_d rst_d] tologic
.model tologic adc_bridge in_low=0.35 in_high=0.35 rise_delay=15p fall_delay=15p

* preset: accumulator 60.0 at gear 0, band 8, no freeze
ahigh one high
.model high d_pullup
alow zero low
.model low d_pulldown

* DUT
* The shim numbers each vector from its most significant bit, so din30 and dout152 come first.
* din30 is freeze, din29 the relock rule, then band, preset and the 3-bit gear_start.
alogic [zero zero one zero zero zero zero one one one one zero zero zero zero zero zero zero zero
+ zero zero zero zero zero zero zero rst_d early_d sd_d fb_d ref_d]
+ [update gear2 gear1 gear0 acc16 acc15 acc14 acc13 acc12 acc11 acc10 acc9 acc8 acc7 acc6 acc5 acc4 acc3
+ acc2 acc1 acc0 band3 band2 band1 band0 fine127 fine126 fine125 fine124 fine123 fine122 fine121
+ fine120 fine119 fine118 fine117 fine116 fine115 fine114 fine113 fine112 fine111 fine110 fine109
+ fine108 fine107 fine106 fine105 fine104 fine103 fine102 fine101 fine100 fine99 fine98 fine97
+ fine96 fine95 fine94 fine93 fine92 fine91 fine90 fine89 fine88 fine87 fine86 fine85 fine84 fine83
+ fine82 fine81 fine80 fine79 fine78 fine77 fine76 fine75 fine74 fine73 fine72 fine71 fine70 fine69
+ fine68 fine67 fine66 fine65 fine64 fine63 fine62 fine61 fine60 fine59 fine58 fine57 fine56 fine55
+ fine54 fine53 fine52 fine51 fine50 fine49 fine48 fine47 fine46 fine45 fine44 fine43 fine42 fine41
+ fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33 fine32 fine31 fine30 fine29 fine28 fine27
+ fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19 fine18 fine17 fine16 fine15 fine14 fine13
+ fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0] logic
* delay stands for the output flops' clock-to-q
.model logic d_cosim simulation="build/cosim/moltick_cosim.so" delay=40p

* Probe
aout [band3 fine59 fine60 fine61 fine62 fine63 fine64 fine65]
+ [drive_band3 drive59 drive60 drive61 drive62 drive63 drive64 drive65] fromlogic
.model fromlogic dac_bridge out_low=0 out_high=0.7 t_rise=15p t_fall=15p
rband3 drive_band3 pin_band3 2k
r59 drive59 pin59 2k
r60 drive60 pin60 2k
r61 drive61 pin61 2k
r62 drive62 pin62 2k
r63 drive63 pin63 2k
r64 drive64 pin64 2k
r65 drive65 pin65 2k
cband3 pin_band3 0 1f
c59 pin59 0 1f
c60 pin60 0 1f
c61 pin61 0 1f
c62 pin62 0 1f
c63 pin63 0 1f
c64 pin64 0 1f
c65 pin65 0 1f

* Control
.control
set num_threads=1
tran 1p 44n
meas tran band3_on when v(pin_band3)=0.35 rise=1
meas tran fine59_on when v(pin59)=0.35 rise=1
meas tran fine60_on when v(pin60)=0.35 rise=1
meas tran fine61_on when v(pin61)=0.35 rise=1
meas tran fine62_on when v(pin62)=0.35 rise=1
meas tran fine63_on when v(pin63)=0.35 rise=1
meas tran fine64_on when v(pin64)=0.35 rise=1
meas tran fine64_off when v(pin64)=0.35 fall=1
meas tran fine63_off when v(pin63)=0.35 fall=1
meas tran fine65_max max v(pin65)
.endc
.end
