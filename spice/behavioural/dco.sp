* DCO stand-in for the settling run: the ring's phase from the fine code and the proportional pulses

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
* up_response and dn_response are the bench's functions of the pulse's age, from its detector run.
Bshift shift vss v = max(v(net,vss), 0) * up_response(1e-9 * v(age,vss))
+ + max(-v(net,vss), 0) * dn_response(1e-9 * v(age,vss))

* Frequency
* 1/f is linear in the fine code around the preset, the code at which the ring runs at f0. kick is
* the ring's advance a reference cycle from equal pulses, and drift its own settling.
Bfrequency frequency vss v = 1e-9 * f0 * (1 + v(drift,vss)) * (1 + kick / period) * (1 + v(shift,vss))
+ / (1 + lsb * (v(code,vss) - preset))

* Phase against f0, in cycles
* It holds still until hold, while the logic loads its codes.
Bphase vss phase i = time > hold ? 1e-3 * (v(frequency,vss) - 1e-9 * f0) : 0
Cphase phase vss 1p

.ends dco_behavioural
