* Divider stand-in for the settling run: fb (fout/N) and clk_sd (fout/4) from the DCO's phase

.subckt divider_behavioural phase fb clk_sd vdd vss
+ params: f0=4e9 divide=16 sd_offset=0 start=0 delay=50p edge=15p source_resistance=1k

* Divider delay
* fb follows the ring's phase through a lag of the delay from a ring edge to fb, so that a
* proportional pulse that starts just before an fb edge moves that edge as little as it does on
* transistors.
Bcopy copy vss v = v(phase,vss)
Rlag copy lagged {delay / 1p}
Clag lagged vss 1p

* Outputs
* The ring's phase is start + f0 time + the phase node. fb rises as it passes a multiple of N and
* clk_sd sd_offset ring cycles later, modulo 4, as the transistor dividers place them. The bench
* sets start so that no edge falls near time zero, where one stalled the first time steps.
Bfb fb_source vss v = 0.5 * v(vdd,vss) * (1 + tanh(2.2 * divide / (2 * pi * f0 * edge)
+ * sin(2 * pi * (start + f0 * time + v(lagged,vss)) / divide)))
Rfb fb_source fb {source_resistance}
Cw_fb fb vss {0.15f*wire_scale}

* clk_sd drives only the logic's input bridge, so it carries no wire load, which would only add
* time points.
Bclk_sd clk_sd vss v = 0.5 * v(vdd,vss) * (1 + tanh(2.2 * 4 / (2 * pi * f0 * edge)
+ * sin(2 * pi * (start + f0 * time + v(phase,vss) - sd_offset) / 4)))

.ends divider_behavioural
