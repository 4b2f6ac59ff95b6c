* DCO stand-in for the settling run: the ring's phase from the fine code and the proportional pulses

* The bench fits it at its corner: f0 and preset from the open-loop runs (the code at which the ring
* runs at f0), lsb the fractional frequency step of one fine unit there, kick the ring advance a
* reference cycle from equal pulses as a fractional frequency, and the functions up_response(age) and
* dn_response(age), the fractional frequency shift age seconds into a net UP or DN pulse, from the
* detector run. drift carries the ring's own settling since its cold start as a fractional frequency.
* The phase node holds the ring's phase against f0 in cycles, and it holds still until hold, while
* the logic loads its codes.

.subckt dco_behavioural up dn code drift phase vdd vss
+ params: f0=4e9 preset=64 lsb=2e-3 kick=0 hold=6n period=4n

* Net pulse and its age
Bnet net vss v = (v(up,vss) - v(dn,vss)) / v(vdd,vss)
* The age ramps at 1 V/ns while the net pulse lasts and empties within about 50 ps after it. The
* switch between the two is smooth, because a hard one stalled the time step.
Bactive active vss v = 0.5 * (1 + tanh(40 * (abs(v(net,vss)) - 0.5)))
Bage vss age i = v(active,vss) * 1e-3 - (1 - v(active,vss)) * 0.1 * v(age,vss)
Cage age vss 1p

* Proportional path
Bshift shift vss v = max(v(net,vss), 0) * up_response(1e-9 * v(age,vss))
+ + max(-v(net,vss), 0) * dn_response(1e-9 * v(age,vss))

* Frequency
* 1/f is linear in the fine code around the preset.
Bfrequency frequency vss v = 1e-9 * f0 * (1 + v(drift,vss)) * (1 + kick / period) * (1 + v(shift,vss))
+ / (1 + lsb * (v(code,vss) - preset))

* Phase against f0, in cycles
Bphase vss phase i = time > hold ? 1e-3 * (v(frequency,vss) - 1e-9 * f0) : 0
Cphase phase vss 1p

.ends dco_behavioural
