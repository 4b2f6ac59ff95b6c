* DCO stand-in: capacitance-law frequency into a phase integrator

* ngspice reads a node past the 99th of an X line as a parameter when it has a parameter's name,
* so the net on the vdd port (the 143rd) must not be called vdd in the instantiating deck.

.subckt dco_behavioural
+ n1 n2 n3 up dn w0 w1 w2 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 fine10 fine11
+ fine12 fine13 fine14 fine15 fine16 fine17 fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33 fine34 fine35 fine36 fine37 fine38 fine39
+ fine40 fine41 fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49 fine50 fine51 fine52 fine53
+ fine54 fine55 fine56 fine57 fine58 fine59 fine60 fine61 fine62 fine63 fine64 fine65 fine66 fine67
+ fine68 fine69 fine70 fine71 fine72 fine73 fine74 fine75 fine76 fine77 fine78 fine79 fine80 fine81
+ fine82 fine83 fine84 fine85 fine86 fine87 fine88 fine89 fine90 fine91 fine92 fine93 fine94 fine95
+ fine96 fine97 fine98 fine99 fine100 fine101 fine102 fine103 fine104 fine105 fine106 fine107
+ fine108 fine109 fine110 fine111 fine112 fine113 fine114 fine115 fine116 fine117 fine118 fine119
+ fine120 fine121 fine122 fine123 fine124 fine125 fine126 fine127 band0 band1 band2 band3 hdr_bias
+ hdr_off vdd vss
+ params: f_design=4e9 band_design=7 code_design=64 band_step=0.11 fine_step=0.0019
+ prop_step=0.035 edge_gain=3.7 phase_start=0

* Bank codes
Bcode code vss v = (v(fine0,vss)
+ + v(fine1,vss) + v(fine2,vss) + v(fine3,vss) + v(fine4,vss) + v(fine5,vss) + v(fine6,vss) + v(fine7,vss)
+ + v(fine8,vss) + v(fine9,vss) + v(fine10,vss) + v(fine11,vss) + v(fine12,vss) + v(fine13,vss) + v(fine14,vss)
+ + v(fine15,vss) + v(fine16,vss) + v(fine17,vss) + v(fine18,vss) + v(fine19,vss) + v(fine20,vss)
+ + v(fine21,vss) + v(fine22,vss) + v(fine23,vss) + v(fine24,vss) + v(fine25,vss) + v(fine26,vss)
+ + v(fine27,vss) + v(fine28,vss) + v(fine29,vss) + v(fine30,vss) + v(fine31,vss) + v(fine32,vss)
+ + v(fine33,vss) + v(fine34,vss) + v(fine35,vss) + v(fine36,vss) + v(fine37,vss) + v(fine38,vss)
+ + v(fine39,vss) + v(fine40,vss) + v(fine41,vss) + v(fine42,vss) + v(fine43,vss) + v(fine44,vss)
+ + v(fine45,vss) + v(fine46,vss) + v(fine47,vss) + v(fine48,vss) + v(fine49,vss) + v(fine50,vss)
+ + v(fine51,vss) + v(fine52,vss) + v(fine53,vss) + v(fine54,vss) + v(fine55,vss) + v(fine56,vss)
+ + v(fine57,vss) + v(fine58,vss) + v(fine59,vss) + v(fine60,vss) + v(fine61,vss) + v(fine62,vss)
+ + v(fine63,vss) + v(fine64,vss) + v(fine65,vss) + v(fine66,vss) + v(fine67,vss) + v(fine68,vss)
+ + v(fine69,vss) + v(fine70,vss) + v(fine71,vss) + v(fine72,vss) + v(fine73,vss) + v(fine74,vss)
+ + v(fine75,vss) + v(fine76,vss) + v(fine77,vss) + v(fine78,vss) + v(fine79,vss) + v(fine80,vss)
+ + v(fine81,vss) + v(fine82,vss) + v(fine83,vss) + v(fine84,vss) + v(fine85,vss) + v(fine86,vss)
+ + v(fine87,vss) + v(fine88,vss) + v(fine89,vss) + v(fine90,vss) + v(fine91,vss) + v(fine92,vss)
+ + v(fine93,vss) + v(fine94,vss) + v(fine95,vss) + v(fine96,vss) + v(fine97,vss) + v(fine98,vss)
+ + v(fine99,vss) + v(fine100,vss) + v(fine101,vss) + v(fine102,vss) + v(fine103,vss) + v(fine104,vss)
+ + v(fine105,vss) + v(fine106,vss) + v(fine107,vss) + v(fine108,vss) + v(fine109,vss) + v(fine110,vss)
+ + v(fine111,vss) + v(fine112,vss) + v(fine113,vss) + v(fine114,vss) + v(fine115,vss) + v(fine116,vss)
+ + v(fine117,vss) + v(fine118,vss) + v(fine119,vss) + v(fine120,vss) + v(fine121,vss) + v(fine122,vss)
+ + v(fine123,vss) + v(fine124,vss) + v(fine125,vss) + v(fine126,vss) + v(fine127,vss)) / v(vdd,vss)
Bband band vss v = (v(band0,vss) + 2*v(band1,vss) + 4*v(band2,vss) + 8*v(band3,vss)) / v(vdd,vss)

* Proportional units, UP removes capacitance and DN adds it
Bprop prop vss v = (v(w0,vss) + 2*v(w1,vss) + 4*v(w2,vss)) * (v(dn,vss) - v(up,vss)) / v(vdd,vss)**2

* Frequency in GHz
* The capacitance is relative to the design point, so f = f_design at band_design and code_design.
Brun run vss v = min(max(1 - v(hdr_off,vss) / v(vdd,vss), 0), 1)
Bcap cap vss v = max(0.05, 1 + band_step*(v(band,vss) - band_design) + fine_step*(v(code,vss) - code_design)
+ + prop_step*v(prop,vss))
Bfreq freq vss v = 1e-9 * f_design * v(run,vss) / v(cap,vss)

* Phase in cycles
* The current is held at zero in the operating point, so the integrator starts from phase_start.
Bphase vss phase i = (time > 0 ? 1e-3 * v(freq,vss) : 0)
Cphase phase vss 1p
Rphase phase vss 1e15

* Ring nodes
Bn1 n1 vss v = 0.5 * v(vdd,vss) * (1 + tanh(edge_gain * sin(2*pi*(v(phase,vss) + phase_start))))
Bn2 n2 vss v = 0.5 * v(vdd,vss) * (1 + tanh(edge_gain * sin(2*pi*(v(phase,vss) + phase_start + 1/3))))
Bn3 n3 vss v = 0.5 * v(vdd,vss) * (1 + tanh(edge_gain * sin(2*pi*(v(phase,vss) + phase_start + 2/3))))

Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}

.ends dco_behavioural
