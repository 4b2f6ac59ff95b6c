* Current reference stand-in: fixed header bias, pulled to the supply when disabled

.subckt iref_behavioural en hdr_bias vdd vss
+ params: bias_fraction=0.5 source_resistance=10k

Bbias bias vss v = v(vdd,vss) * (1 - (1 - bias_fraction) * min(max(v(en,vss) / v(vdd,vss), 0), 1))
Rbias bias hdr_bias {source_resistance}

Cw_hdr_bias hdr_bias vss {0.15f*wire_scale}

.ends iref_behavioural
