* moltick behavioural closed loop with the integral path in d_cosim

* Include
.include ../spice/behavioural/dco.sp
.include ../spice/behavioural/pfd.sp
.include ../spice/behavioural/div2.sp
.include ../spice/behavioural/divcount.sp
.include ../spice/behavioural/outbuf.sp
.include ../spice/behavioural/iref.sp

* Options
.option method=trap

* Parameters
.param vdd=0.7 cap_scale=1.0 wire_scale=1.0
.temp 25
.param ref_period=4n ref_edge=15p ref_resistance=100
.param preset_acc={64*1024} preset_band=7 gear_start=3 relock_rule=0

* Force
* The supply net is not called vdd because ngspice reads a node past the 99th of an X line as a
* parameter when it has a parameter's name, and the DCO's vdd port is its 143rd.
Vsupply avdd vss {vdd}
Vground vss 0 0

* The reference, the PFD enable and the freeze start idle. The control section times them
* against the running feedback clock and then moves them into place.
Vref ref_source vss pulse(0 {vdd} 1u {ref_edge} {ref_edge} {0.5*ref_period - ref_edge} {ref_period})
Rref ref_source ref {ref_resistance}
Ven en_source vss pulse(0 {vdd} 1u {ref_edge} {ref_edge} 1 2)
Ren en_source en 1k
Vfreeze freeze_source vss pulse({vdd} 0 1u {ref_edge} {ref_edge} 1 2)
Rfreeze freeze_source freeze 1k

Vdivider_rst_n divider_rst_n_source vss pwl(0 0 100p 0 115p {vdd})
Rdivider_rst_n divider_rst_n_source divider_rst_n 1k
Vlogic_rst_n logic_rst_n_source vss pwl(0 0 1.5n 0 1.515n {vdd})
Rlogic_rst_n logic_rst_n_source logic_rst_n 1k
Vhdr_off hdr_off vss 0

* Logic presets
Vpreset0 preset0 vss {vdd*(floor(preset_acc/1) - 2*floor(preset_acc/2))}
Vpreset1 preset1 vss {vdd*(floor(preset_acc/2) - 2*floor(preset_acc/4))}
Vpreset2 preset2 vss {vdd*(floor(preset_acc/4) - 2*floor(preset_acc/8))}
Vpreset3 preset3 vss {vdd*(floor(preset_acc/8) - 2*floor(preset_acc/16))}
Vpreset4 preset4 vss {vdd*(floor(preset_acc/16) - 2*floor(preset_acc/32))}
Vpreset5 preset5 vss {vdd*(floor(preset_acc/32) - 2*floor(preset_acc/64))}
Vpreset6 preset6 vss {vdd*(floor(preset_acc/64) - 2*floor(preset_acc/128))}
Vpreset7 preset7 vss {vdd*(floor(preset_acc/128) - 2*floor(preset_acc/256))}
Vpreset8 preset8 vss {vdd*(floor(preset_acc/256) - 2*floor(preset_acc/512))}
Vpreset9 preset9 vss {vdd*(floor(preset_acc/512) - 2*floor(preset_acc/1024))}
Vpreset10 preset10 vss {vdd*(floor(preset_acc/1024) - 2*floor(preset_acc/2048))}
Vpreset11 preset11 vss {vdd*(floor(preset_acc/2048) - 2*floor(preset_acc/4096))}
Vpreset12 preset12 vss {vdd*(floor(preset_acc/4096) - 2*floor(preset_acc/8192))}
Vpreset13 preset13 vss {vdd*(floor(preset_acc/8192) - 2*floor(preset_acc/16384))}
Vpreset14 preset14 vss {vdd*(floor(preset_acc/16384) - 2*floor(preset_acc/32768))}
Vpreset15 preset15 vss {vdd*(floor(preset_acc/32768) - 2*floor(preset_acc/65536))}
Vpreset16 preset16 vss {vdd*(floor(preset_acc/65536) - 2*floor(preset_acc/131072))}
Vband_preset0 band_preset0 vss {vdd*(floor(preset_band/1) - 2*floor(preset_band/2))}
Vband_preset1 band_preset1 vss {vdd*(floor(preset_band/2) - 2*floor(preset_band/4))}
Vband_preset2 band_preset2 vss {vdd*(floor(preset_band/4) - 2*floor(preset_band/8))}
Vband_preset3 band_preset3 vss {vdd*(floor(preset_band/8) - 2*floor(preset_band/16))}
Vgear_start0 gear_start0 vss {vdd*(floor(gear_start/1) - 2*floor(gear_start/2))}
Vgear_start1 gear_start1 vss {vdd*(floor(gear_start/2) - 2*floor(gear_start/4))}
Vgear_start2 gear_start2 vss {vdd*(floor(gear_start/4) - 2*floor(gear_start/8))}
Vrelock_rule relock_rule vss {vdd*relock_rule}

* DUT
Xiref avdd hdr_bias avdd vss iref_behavioural
Xdco n1 n2 n3 up dn vss vss avdd
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11 fine12 fine13 fine14
+ fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25 fine26 fine27 fine28
+ fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41 fine42
+ fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53 fine54 fine55 fine56
+ fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67 fine68 fine69 fine70
+ fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81 fine82 fine83 fine84
+ fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95 fine96 fine97 fine98
+ fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107 fine108 fine109 fine110
+ fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119 fine120 fine121 fine122
+ fine123 fine124 fine125 fine126 fine127
+ band0 band1 band2 band3 hdr_bias hdr_off avdd vss dco_behavioural
Xoutbuf n1 clk_out tap avdd vss outbuf_behavioural
Cload clk_out vss 20f
Xdiv_fb tap divider_rst_n half half_b avdd vss div2_behavioural
Xdiv_sd half divider_rst_n clk_sd clk_sd_b avdd vss div2_behavioural
Xcount half vss avdd vss divider_rst_n fb avdd vss divcount_behavioural
Xpfd ref fb en up dn early avdd vss pfd_behavioural

Cw_ref ref vss {0.15f*wire_scale}
Cw_en en vss {0.15f*wire_scale}
Cw_half_b half_b vss {0.15f*wire_scale}
Cw_clk_sd_b clk_sd_b vss {0.15f*wire_scale}

* Logic
Alogic_in
+ [ freeze relock_rule band_preset3 band_preset2 band_preset1 band_preset0 preset16 preset15 preset14 preset13
+ preset12 preset11 preset10 preset9 preset8 preset7 preset6 preset5 preset4 preset3 preset2
+ preset1 preset0 gear_start2 gear_start1 gear_start0 logic_rst_n early clk_sd fb ref ]
+ [ freeze_d relock_rule_d band_preset3_d band_preset2_d band_preset1_d band_preset0_d preset16_d preset15_d
+ preset14_d preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d preset6_d
+ preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d gear_start2_d gear_start1_d gear_start0_d
+ logic_rst_n_d early_d clk_sd_d fb_d ref_d ]
+ logic_input
.model logic_input adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)

Alogic
+ [ freeze_d relock_rule_d band_preset3_d band_preset2_d band_preset1_d band_preset0_d preset16_d preset15_d
+ preset14_d preset13_d preset12_d preset11_d preset10_d preset9_d preset8_d preset7_d preset6_d
+ preset5_d preset4_d preset3_d preset2_d preset1_d preset0_d gear_start2_d gear_start1_d gear_start0_d
+ logic_rst_n_d early_d clk_sd_d fb_d ref_d ]
+ [ update_d gear2_d gear1_d gear0_d acc16_d acc15_d acc14_d acc13_d acc12_d acc11_d acc10_d acc9_d acc8_d
+ acc7_d acc6_d acc5_d acc4_d acc3_d acc2_d acc1_d acc0_d band3_d band2_d band1_d band0_d fine127_d
+ fine126_d fine125_d fine124_d fine123_d fine122_d fine121_d fine120_d fine119_d fine118_d
+ fine117_d fine116_d fine115_d fine114_d fine113_d fine112_d fine111_d fine110_d fine109_d
+ fine108_d fine107_d fine106_d fine105_d fine104_d fine103_d fine102_d fine101_d fine100_d
+ fine99_d fine98_d fine97_d fine96_d fine95_d fine94_d fine93_d fine92_d fine91_d fine90_d
+ fine89_d fine88_d fine87_d fine86_d fine85_d fine84_d fine83_d fine82_d fine81_d fine80_d
+ fine79_d fine78_d fine77_d fine76_d fine75_d fine74_d fine73_d fine72_d fine71_d fine70_d
+ fine69_d fine68_d fine67_d fine66_d fine65_d fine64_d fine63_d fine62_d fine61_d fine60_d
+ fine59_d fine58_d fine57_d fine56_d fine55_d fine54_d fine53_d fine52_d fine51_d fine50_d
+ fine49_d fine48_d fine47_d fine46_d fine45_d fine44_d fine43_d fine42_d fine41_d fine40_d
+ fine39_d fine38_d fine37_d fine36_d fine35_d fine34_d fine33_d fine32_d fine31_d fine30_d
+ fine29_d fine28_d fine27_d fine26_d fine25_d fine24_d fine23_d fine22_d fine21_d fine20_d
+ fine19_d fine18_d fine17_d fine16_d fine15_d fine14_d fine13_d fine12_d fine11_d fine10_d fine9_d
+ fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d ]
+ logic
.model logic d_cosim(simulation="build/cosim/moltick_cosim.so" delay=20p)

* Bank drivers
Abank
+ [ fine0_d fine1_d fine2_d fine3_d fine4_d fine5_d fine6_d fine7_d fine8_d fine9_d fine10_d
+ fine11_d fine12_d fine13_d fine14_d fine15_d fine16_d fine17_d fine18_d fine19_d fine20_d
+ fine21_d fine22_d fine23_d fine24_d fine25_d fine26_d fine27_d fine28_d fine29_d fine30_d
+ fine31_d fine32_d fine33_d fine34_d fine35_d fine36_d fine37_d fine38_d fine39_d fine40_d
+ fine41_d fine42_d fine43_d fine44_d fine45_d fine46_d fine47_d fine48_d fine49_d fine50_d
+ fine51_d fine52_d fine53_d fine54_d fine55_d fine56_d fine57_d fine58_d fine59_d fine60_d
+ fine61_d fine62_d fine63_d fine64_d fine65_d fine66_d fine67_d fine68_d fine69_d fine70_d
+ fine71_d fine72_d fine73_d fine74_d fine75_d fine76_d fine77_d fine78_d fine79_d fine80_d
+ fine81_d fine82_d fine83_d fine84_d fine85_d fine86_d fine87_d fine88_d fine89_d fine90_d
+ fine91_d fine92_d fine93_d fine94_d fine95_d fine96_d fine97_d fine98_d fine99_d fine100_d
+ fine101_d fine102_d fine103_d fine104_d fine105_d fine106_d fine107_d fine108_d fine109_d
+ fine110_d fine111_d fine112_d fine113_d fine114_d fine115_d fine116_d fine117_d fine118_d
+ fine119_d fine120_d fine121_d fine122_d fine123_d fine124_d fine125_d fine126_d fine127_d band0_d
+ band1_d band2_d band3_d ]
+ [ fine0_drive fine1_drive fine2_drive fine3_drive fine4_drive fine5_drive fine6_drive fine7_drive
+ fine8_drive fine9_drive fine10_drive fine11_drive fine12_drive fine13_drive fine14_drive
+ fine15_drive fine16_drive fine17_drive fine18_drive fine19_drive fine20_drive fine21_drive
+ fine22_drive fine23_drive fine24_drive fine25_drive fine26_drive fine27_drive fine28_drive
+ fine29_drive fine30_drive fine31_drive fine32_drive fine33_drive fine34_drive fine35_drive
+ fine36_drive fine37_drive fine38_drive fine39_drive fine40_drive fine41_drive fine42_drive
+ fine43_drive fine44_drive fine45_drive fine46_drive fine47_drive fine48_drive fine49_drive
+ fine50_drive fine51_drive fine52_drive fine53_drive fine54_drive fine55_drive fine56_drive
+ fine57_drive fine58_drive fine59_drive fine60_drive fine61_drive fine62_drive fine63_drive
+ fine64_drive fine65_drive fine66_drive fine67_drive fine68_drive fine69_drive fine70_drive
+ fine71_drive fine72_drive fine73_drive fine74_drive fine75_drive fine76_drive fine77_drive
+ fine78_drive fine79_drive fine80_drive fine81_drive fine82_drive fine83_drive fine84_drive
+ fine85_drive fine86_drive fine87_drive fine88_drive fine89_drive fine90_drive fine91_drive
+ fine92_drive fine93_drive fine94_drive fine95_drive fine96_drive fine97_drive fine98_drive
+ fine99_drive fine100_drive fine101_drive fine102_drive fine103_drive fine104_drive fine105_drive
+ fine106_drive fine107_drive fine108_drive fine109_drive fine110_drive fine111_drive fine112_drive
+ fine113_drive fine114_drive fine115_drive fine116_drive fine117_drive fine118_drive fine119_drive
+ fine120_drive fine121_drive fine122_drive fine123_drive fine124_drive fine125_drive fine126_drive
+ fine127_drive band0_drive band1_drive band2_drive band3_drive ]
+ bank_driver
.model bank_driver dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

R_fine0 fine0_drive fine0 1k
R_fine1 fine1_drive fine1 1k
R_fine2 fine2_drive fine2 1k
R_fine3 fine3_drive fine3 1k
R_fine4 fine4_drive fine4 1k
R_fine5 fine5_drive fine5 1k
R_fine6 fine6_drive fine6 1k
R_fine7 fine7_drive fine7 1k
R_fine8 fine8_drive fine8 1k
R_fine9 fine9_drive fine9 1k
R_fine10 fine10_drive fine10 1k
R_fine11 fine11_drive fine11 1k
R_fine12 fine12_drive fine12 1k
R_fine13 fine13_drive fine13 1k
R_fine14 fine14_drive fine14 1k
R_fine15 fine15_drive fine15 1k
R_fine16 fine16_drive fine16 1k
R_fine17 fine17_drive fine17 1k
R_fine18 fine18_drive fine18 1k
R_fine19 fine19_drive fine19 1k
R_fine20 fine20_drive fine20 1k
R_fine21 fine21_drive fine21 1k
R_fine22 fine22_drive fine22 1k
R_fine23 fine23_drive fine23 1k
R_fine24 fine24_drive fine24 1k
R_fine25 fine25_drive fine25 1k
R_fine26 fine26_drive fine26 1k
R_fine27 fine27_drive fine27 1k
R_fine28 fine28_drive fine28 1k
R_fine29 fine29_drive fine29 1k
R_fine30 fine30_drive fine30 1k
R_fine31 fine31_drive fine31 1k
R_fine32 fine32_drive fine32 1k
R_fine33 fine33_drive fine33 1k
R_fine34 fine34_drive fine34 1k
R_fine35 fine35_drive fine35 1k
R_fine36 fine36_drive fine36 1k
R_fine37 fine37_drive fine37 1k
R_fine38 fine38_drive fine38 1k
R_fine39 fine39_drive fine39 1k
R_fine40 fine40_drive fine40 1k
R_fine41 fine41_drive fine41 1k
R_fine42 fine42_drive fine42 1k
R_fine43 fine43_drive fine43 1k
R_fine44 fine44_drive fine44 1k
R_fine45 fine45_drive fine45 1k
R_fine46 fine46_drive fine46 1k
R_fine47 fine47_drive fine47 1k
R_fine48 fine48_drive fine48 1k
R_fine49 fine49_drive fine49 1k
R_fine50 fine50_drive fine50 1k
R_fine51 fine51_drive fine51 1k
R_fine52 fine52_drive fine52 1k
R_fine53 fine53_drive fine53 1k
R_fine54 fine54_drive fine54 1k
R_fine55 fine55_drive fine55 1k
R_fine56 fine56_drive fine56 1k
R_fine57 fine57_drive fine57 1k
R_fine58 fine58_drive fine58 1k
R_fine59 fine59_drive fine59 1k
R_fine60 fine60_drive fine60 1k
R_fine61 fine61_drive fine61 1k
R_fine62 fine62_drive fine62 1k
R_fine63 fine63_drive fine63 1k
R_fine64 fine64_drive fine64 1k
R_fine65 fine65_drive fine65 1k
R_fine66 fine66_drive fine66 1k
R_fine67 fine67_drive fine67 1k
R_fine68 fine68_drive fine68 1k
R_fine69 fine69_drive fine69 1k
R_fine70 fine70_drive fine70 1k
R_fine71 fine71_drive fine71 1k
R_fine72 fine72_drive fine72 1k
R_fine73 fine73_drive fine73 1k
R_fine74 fine74_drive fine74 1k
R_fine75 fine75_drive fine75 1k
R_fine76 fine76_drive fine76 1k
R_fine77 fine77_drive fine77 1k
R_fine78 fine78_drive fine78 1k
R_fine79 fine79_drive fine79 1k
R_fine80 fine80_drive fine80 1k
R_fine81 fine81_drive fine81 1k
R_fine82 fine82_drive fine82 1k
R_fine83 fine83_drive fine83 1k
R_fine84 fine84_drive fine84 1k
R_fine85 fine85_drive fine85 1k
R_fine86 fine86_drive fine86 1k
R_fine87 fine87_drive fine87 1k
R_fine88 fine88_drive fine88 1k
R_fine89 fine89_drive fine89 1k
R_fine90 fine90_drive fine90 1k
R_fine91 fine91_drive fine91 1k
R_fine92 fine92_drive fine92 1k
R_fine93 fine93_drive fine93 1k
R_fine94 fine94_drive fine94 1k
R_fine95 fine95_drive fine95 1k
R_fine96 fine96_drive fine96 1k
R_fine97 fine97_drive fine97 1k
R_fine98 fine98_drive fine98 1k
R_fine99 fine99_drive fine99 1k
R_fine100 fine100_drive fine100 1k
R_fine101 fine101_drive fine101 1k
R_fine102 fine102_drive fine102 1k
R_fine103 fine103_drive fine103 1k
R_fine104 fine104_drive fine104 1k
R_fine105 fine105_drive fine105 1k
R_fine106 fine106_drive fine106 1k
R_fine107 fine107_drive fine107 1k
R_fine108 fine108_drive fine108 1k
R_fine109 fine109_drive fine109 1k
R_fine110 fine110_drive fine110 1k
R_fine111 fine111_drive fine111 1k
R_fine112 fine112_drive fine112 1k
R_fine113 fine113_drive fine113 1k
R_fine114 fine114_drive fine114 1k
R_fine115 fine115_drive fine115 1k
R_fine116 fine116_drive fine116 1k
R_fine117 fine117_drive fine117 1k
R_fine118 fine118_drive fine118 1k
R_fine119 fine119_drive fine119 1k
R_fine120 fine120_drive fine120 1k
R_fine121 fine121_drive fine121 1k
R_fine122 fine122_drive fine122 1k
R_fine123 fine123_drive fine123 1k
R_fine124 fine124_drive fine124 1k
R_fine125 fine125_drive fine125 1k
R_fine126 fine126_drive fine126 1k
R_fine127 fine127_drive fine127 1k
R_band0 band0_drive band0 1k
R_band1 band1_drive band1 1k
R_band2 band2_drive band2 1k
R_band3 band3_drive band3 1k

Cw_fine0 fine0 vss {0.15f*wire_scale}
Cw_fine1 fine1 vss {0.15f*wire_scale}
Cw_fine2 fine2 vss {0.15f*wire_scale}
Cw_fine3 fine3 vss {0.15f*wire_scale}
Cw_fine4 fine4 vss {0.15f*wire_scale}
Cw_fine5 fine5 vss {0.15f*wire_scale}
Cw_fine6 fine6 vss {0.15f*wire_scale}
Cw_fine7 fine7 vss {0.15f*wire_scale}
Cw_fine8 fine8 vss {0.15f*wire_scale}
Cw_fine9 fine9 vss {0.15f*wire_scale}
Cw_fine10 fine10 vss {0.15f*wire_scale}
Cw_fine11 fine11 vss {0.15f*wire_scale}
Cw_fine12 fine12 vss {0.15f*wire_scale}
Cw_fine13 fine13 vss {0.15f*wire_scale}
Cw_fine14 fine14 vss {0.15f*wire_scale}
Cw_fine15 fine15 vss {0.15f*wire_scale}
Cw_fine16 fine16 vss {0.15f*wire_scale}
Cw_fine17 fine17 vss {0.15f*wire_scale}
Cw_fine18 fine18 vss {0.15f*wire_scale}
Cw_fine19 fine19 vss {0.15f*wire_scale}
Cw_fine20 fine20 vss {0.15f*wire_scale}
Cw_fine21 fine21 vss {0.15f*wire_scale}
Cw_fine22 fine22 vss {0.15f*wire_scale}
Cw_fine23 fine23 vss {0.15f*wire_scale}
Cw_fine24 fine24 vss {0.15f*wire_scale}
Cw_fine25 fine25 vss {0.15f*wire_scale}
Cw_fine26 fine26 vss {0.15f*wire_scale}
Cw_fine27 fine27 vss {0.15f*wire_scale}
Cw_fine28 fine28 vss {0.15f*wire_scale}
Cw_fine29 fine29 vss {0.15f*wire_scale}
Cw_fine30 fine30 vss {0.15f*wire_scale}
Cw_fine31 fine31 vss {0.15f*wire_scale}
Cw_fine32 fine32 vss {0.15f*wire_scale}
Cw_fine33 fine33 vss {0.15f*wire_scale}
Cw_fine34 fine34 vss {0.15f*wire_scale}
Cw_fine35 fine35 vss {0.15f*wire_scale}
Cw_fine36 fine36 vss {0.15f*wire_scale}
Cw_fine37 fine37 vss {0.15f*wire_scale}
Cw_fine38 fine38 vss {0.15f*wire_scale}
Cw_fine39 fine39 vss {0.15f*wire_scale}
Cw_fine40 fine40 vss {0.15f*wire_scale}
Cw_fine41 fine41 vss {0.15f*wire_scale}
Cw_fine42 fine42 vss {0.15f*wire_scale}
Cw_fine43 fine43 vss {0.15f*wire_scale}
Cw_fine44 fine44 vss {0.15f*wire_scale}
Cw_fine45 fine45 vss {0.15f*wire_scale}
Cw_fine46 fine46 vss {0.15f*wire_scale}
Cw_fine47 fine47 vss {0.15f*wire_scale}
Cw_fine48 fine48 vss {0.15f*wire_scale}
Cw_fine49 fine49 vss {0.15f*wire_scale}
Cw_fine50 fine50 vss {0.15f*wire_scale}
Cw_fine51 fine51 vss {0.15f*wire_scale}
Cw_fine52 fine52 vss {0.15f*wire_scale}
Cw_fine53 fine53 vss {0.15f*wire_scale}
Cw_fine54 fine54 vss {0.15f*wire_scale}
Cw_fine55 fine55 vss {0.15f*wire_scale}
Cw_fine56 fine56 vss {0.15f*wire_scale}
Cw_fine57 fine57 vss {0.15f*wire_scale}
Cw_fine58 fine58 vss {0.15f*wire_scale}
Cw_fine59 fine59 vss {0.15f*wire_scale}
Cw_fine60 fine60 vss {0.15f*wire_scale}
Cw_fine61 fine61 vss {0.15f*wire_scale}
Cw_fine62 fine62 vss {0.15f*wire_scale}
Cw_fine63 fine63 vss {0.15f*wire_scale}
Cw_fine64 fine64 vss {0.15f*wire_scale}
Cw_fine65 fine65 vss {0.15f*wire_scale}
Cw_fine66 fine66 vss {0.15f*wire_scale}
Cw_fine67 fine67 vss {0.15f*wire_scale}
Cw_fine68 fine68 vss {0.15f*wire_scale}
Cw_fine69 fine69 vss {0.15f*wire_scale}
Cw_fine70 fine70 vss {0.15f*wire_scale}
Cw_fine71 fine71 vss {0.15f*wire_scale}
Cw_fine72 fine72 vss {0.15f*wire_scale}
Cw_fine73 fine73 vss {0.15f*wire_scale}
Cw_fine74 fine74 vss {0.15f*wire_scale}
Cw_fine75 fine75 vss {0.15f*wire_scale}
Cw_fine76 fine76 vss {0.15f*wire_scale}
Cw_fine77 fine77 vss {0.15f*wire_scale}
Cw_fine78 fine78 vss {0.15f*wire_scale}
Cw_fine79 fine79 vss {0.15f*wire_scale}
Cw_fine80 fine80 vss {0.15f*wire_scale}
Cw_fine81 fine81 vss {0.15f*wire_scale}
Cw_fine82 fine82 vss {0.15f*wire_scale}
Cw_fine83 fine83 vss {0.15f*wire_scale}
Cw_fine84 fine84 vss {0.15f*wire_scale}
Cw_fine85 fine85 vss {0.15f*wire_scale}
Cw_fine86 fine86 vss {0.15f*wire_scale}
Cw_fine87 fine87 vss {0.15f*wire_scale}
Cw_fine88 fine88 vss {0.15f*wire_scale}
Cw_fine89 fine89 vss {0.15f*wire_scale}
Cw_fine90 fine90 vss {0.15f*wire_scale}
Cw_fine91 fine91 vss {0.15f*wire_scale}
Cw_fine92 fine92 vss {0.15f*wire_scale}
Cw_fine93 fine93 vss {0.15f*wire_scale}
Cw_fine94 fine94 vss {0.15f*wire_scale}
Cw_fine95 fine95 vss {0.15f*wire_scale}
Cw_fine96 fine96 vss {0.15f*wire_scale}
Cw_fine97 fine97 vss {0.15f*wire_scale}
Cw_fine98 fine98 vss {0.15f*wire_scale}
Cw_fine99 fine99 vss {0.15f*wire_scale}
Cw_fine100 fine100 vss {0.15f*wire_scale}
Cw_fine101 fine101 vss {0.15f*wire_scale}
Cw_fine102 fine102 vss {0.15f*wire_scale}
Cw_fine103 fine103 vss {0.15f*wire_scale}
Cw_fine104 fine104 vss {0.15f*wire_scale}
Cw_fine105 fine105 vss {0.15f*wire_scale}
Cw_fine106 fine106 vss {0.15f*wire_scale}
Cw_fine107 fine107 vss {0.15f*wire_scale}
Cw_fine108 fine108 vss {0.15f*wire_scale}
Cw_fine109 fine109 vss {0.15f*wire_scale}
Cw_fine110 fine110 vss {0.15f*wire_scale}
Cw_fine111 fine111 vss {0.15f*wire_scale}
Cw_fine112 fine112 vss {0.15f*wire_scale}
Cw_fine113 fine113 vss {0.15f*wire_scale}
Cw_fine114 fine114 vss {0.15f*wire_scale}
Cw_fine115 fine115 vss {0.15f*wire_scale}
Cw_fine116 fine116 vss {0.15f*wire_scale}
Cw_fine117 fine117 vss {0.15f*wire_scale}
Cw_fine118 fine118 vss {0.15f*wire_scale}
Cw_fine119 fine119 vss {0.15f*wire_scale}
Cw_fine120 fine120 vss {0.15f*wire_scale}
Cw_fine121 fine121 vss {0.15f*wire_scale}
Cw_fine122 fine122 vss {0.15f*wire_scale}
Cw_fine123 fine123 vss {0.15f*wire_scale}
Cw_fine124 fine124 vss {0.15f*wire_scale}
Cw_fine125 fine125 vss {0.15f*wire_scale}
Cw_fine126 fine126 vss {0.15f*wire_scale}
Cw_fine127 fine127 vss {0.15f*wire_scale}
Cw_band0 band0 vss {0.15f*wire_scale}
Cw_band1 band1 vss {0.15f*wire_scale}
Cw_band2 band2 vss {0.15f*wire_scale}
Cw_band3 band3 vss {0.15f*wire_scale}

* Probe
Aprobe
+ [ acc0_d acc1_d acc2_d acc3_d acc4_d acc5_d acc6_d acc7_d acc8_d acc9_d acc10_d acc11_d acc12_d
+ acc13_d acc14_d acc15_d acc16_d gear0_d gear1_d gear2_d update_d ]
+ [ acc0 acc1 acc2 acc3 acc4 acc5 acc6 acc7 acc8 acc9 acc10 acc11 acc12 acc13 acc14 acc15 acc16
+ gear0 gear1 gear2 update ]
+ probe_bridge
.model probe_bridge dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)
Bacc acc_value vss v = 0.000976562*v(acc0) + 0.00195312*v(acc1) + 0.00390625*v(acc2) + 0.0078125*v(acc3) + 0.015625*v(acc4) + 0.03125*v(acc5) + 0.0625*v(acc6) + 0.125*v(acc7) + 0.25*v(acc8) + 0.5*v(acc9) + 1*v(acc10) + 2*v(acc11) + 4*v(acc12) + 8*v(acc13) + 16*v(acc14) + 32*v(acc15) + 64*v(acc16)

* Control
.control
set num_threads=1
set noaskquit
if $?outdir
else
  echo loop_behavioural: give the run folder with -D outdir=FOLDER
  quit
end

* Case
* -D acquire starts 12 fine LSB low at gear 0 (1 LSB a decision) and runs 480 cycles. -D rule
* takes the relock rule (2 decision changes a gear) from gear_start down to the tracking gear, as
* the transistor loop does. -D run_cycles=N sets the length of any case.
let cycles = 80
if $?acquire
  alterparam preset_acc = 53248
  alterparam gear_start = 0
  reset
  let cycles = 480
end
if $?rule
  alterparam relock_rule = 1
  reset
end
if $?run_cycles
  let cycles = $run_cycles
end
let stop_time = 20n + cycles*4n + 1n

* Start-up
* The ring starts with the logic in reset and runs until the preset codes reach the banks.
save ref fb up dn avdd acc_value gear0 gear1 gear2 acc0 acc1 acc2 acc3 acc4 acc5 acc6 acc7 acc8 acc9
+ acc10 acc11 acc12 acc13 acc14 acc15 acc16
stop when time > 14n
tran 5p $&stop_time 0 1p

* Alignment
* The first reference edge is placed 100 ps ahead of the feedback edge two periods after the
* stop. The PFD is enabled 1 ns before that edge, after the previous feedback edge, and the
* accumulator is released with it, so early decisions from before the start are dropped.
let vth = 0.5*v(avdd)[0]
meas tran fb_last when v(fb)=$&vth rise=last
let window = fb_last - 6n
meas tran fb_previous when v(fb)=$&vth rise=1 td=$&window
let fb_target = fb_last + 2*(fb_last - fb_previous)
let ref_pulse = @vref[pulse]
let ref_pulse[2] = fb_target - 100p - 0.5*ref_pulse[3]
let en_pulse = @ven[pulse]
let en_pulse[2] = ref_pulse[2] - 1n
let freeze_pulse = @vfreeze[pulse]
let freeze_pulse[2] = ref_pulse[2]
alter @vref[pulse] = [ $&ref_pulse ]
alter @ven[pulse] = [ $&en_pulse ]
alter @vfreeze[pulse] = [ $&freeze_pulse ]
delete all
resume

* Phase error per reference cycle
* Each feedback edge is the first one after 2 ns before its reference edge, so a slipped cycle
* shows as a jump rather than shifting every later pair.
echo cycle t_ref_ns phase_error_ps acc_code gear > $outdir/loop_cycles.txt
let k = 1
let n_settle = 0
let settle_sum = 0
let settle_peak = 0
let n_fit = 0
let sx = 0
let sy = 0
let sxx = 0
let sxy = 0
while k <= cycles
  let t_ref = 0
  let t_fb = 0
  meas tran t_ref when v(ref)=$&vth rise=$&k
  let window = t_ref - 2n
  meas tran t_fb when v(fb)=$&vth rise=1 td=$&window
  meas tran acc_now find v(acc_value) at=$&t_ref
  meas tran gear_now find v(gear2) at=$&t_ref
  meas tran gear_middle find v(gear1) at=$&t_ref
  meas tran gear_low find v(gear0) at=$&t_ref
  let gear_now = 4*gear_now + 2*gear_middle + gear_low
  if t_ref = 0 | t_fb = 0
    echo loop_behavioural: no edge pair in cycle $&k
    break
  end
  let error = t_fb - t_ref
  let t_ref_ns = t_ref*1e9
  let error_ps = error*1e12
  echo $&k $&t_ref_ns $&error_ps $&acc_now $&gear_now >> $outdir/loop_cycles.txt
  echo cycle $&k phase error $&error_ps ps acc $&acc_now gear $&gear_now
  if k > cycles - 20
    let n_settle = n_settle + 1
    let settle_sum = settle_sum + error
    if abs(error) > settle_peak
      let settle_peak = abs(error)
    end
  end
  if k > cycles - 40
    let n_fit = n_fit + 1
    let sx = sx + t_ref
    let sy = sy + error
    let sxx = sxx + t_ref*t_ref
    let sxy = sxy + t_ref*error
  end
  let k = k + 1
end

* Figures
let phase_error_ps = settle_sum/n_settle*1e12
let phase_error_peak_ps = settle_peak*1e12
let slope_ppm = (n_fit*sxy - sx*sy)/(n_fit*sxx - sx*sx)*1e6
print phase_error_ps phase_error_peak_ps slope_ppm
rusage all

* Waveforms
set wr_singlescale
set wr_vecnames
linearize v(ref) v(fb) v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5) v(acc6) v(acc7) v(acc8)
+ v(acc9) v(acc10) v(acc11) v(acc12) v(acc13) v(acc14) v(acc15) v(acc16) v(gear0) v(gear1) v(gear2)
wrdata $outdir/loop_waves.txt v(ref) v(fb) v(acc0) v(acc1) v(acc2) v(acc3) v(acc4) v(acc5)
+ v(acc6) v(acc7) v(acc8) v(acc9) v(acc10) v(acc11) v(acc12) v(acc13) v(acc14) v(acc15) v(acc16)
+ v(gear0) v(gear1) v(gear2)
.endc

.end
