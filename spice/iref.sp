* moltick current reference: MOS-resistor beta multiplier with diode start-up and a filtered output for the ring header
.subckt iref en hdr_bias hdr_ref vdd vss

* core
Npa a a vdd vdd pmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ 2x length holds the mirror ratio against DIBL
Npb b a vdd vdd pmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ same as Npa for a 1:1 mirror
Nn1 b b vss vss nmos_lvt l=40n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ unit device; 2 fins to cut the pair offset
Nn2 a b x vss nmos_lvt l=40n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ 8x unit sets 70 to 95 mV across Nres
Nres x en vss vss nmos_lvt l=600n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ triode resistor near 50 kohm, 1.4 uA a branch at tt; en low opens it

* start-up
* Nst conducts while b sits near vss and a near vdd. Without it a dead core held at -40 C stayed off for over 100 ns.
* Running, it sees 0.16 to 0.19 V and leaks up to about 10% of the branch current (10.4% with ff at 125 C).
Nst a a st vss nmos_lvt l=60n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ 3x length cuts its leak once running
Nsten st en b vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ small switch, no start path while disabled

* output diode, brought out as hdr_ref for the ring's standby hold
Nno hdr_ref b vss vss nmos_lvt l=40n nfin=14 asej=3.08e-15 adej=3.08e-15 psej=952n pdej=952n  $ 7x Nn1, about 10 uA
Npo hdr_ref hdr_ref vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ reference side of the header mirror
Npoff hdr_ref en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ minimum size, holds the diode at vdd while disabled

* filter
* The header mirrors the diode about 300:1, so unfiltered its noise set the ring's phase noise.
* The filter settles with a time constant of 8.9 us at tt (a pole near 18 kHz), 8.3 us at ss_hot,
* 8.0 us at ff_cold and 7.1 us with ss at -40 C. Gate leakage of the NMOS plates pulls the node
* down, and that of the PMOS plates and the header's gate, with the off current of the ring's gate
* pull-up, pushes it up. With 12,000 and 500 fins the node sits -1.3 mV (tt), +4.2 mV (ss_hot),
* -0.6 mV (ff_cold) and +1.4 mV (ss at -40 C) from the diode. The balance holds only near the
* nominal diode voltage: a reference whose mismatch puts the diode 80 mV higher leaves the node
* 20 to 30 mV below it.
Nfilt1 hdr_ref vdd filter vss nmos_lvt l=1u nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ triode, about 260 kohm at tt by the filter's time constant and the plate's 17.1 pF; 1 um is the longest gate used here
Nfilt2 filter vdd hdr_bias vss nmos_lvt l=1u nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Nfilt1, in series; the pair's own noise sits below the stages'
Ncap_n vss hdr_bias vss vss nmos_lvt l=1u nfin=12000 asej=2.64e-12 adej=2.64e-12 psej=816u pdej=816u  $ its gate sits at 0.30 to 0.35 V, short of strong inversion at the slow corners, so it gives 17.1 pF at tt, 12.0 at ss_hot, 25.5 at ff_cold and 10.0 with ss at -40 C
Ncap_p vdd hdr_bias vdd vdd pmos_lvt l=1u nfin=500 asej=1.1e-13 adej=1.1e-13 psej=34u pdej=34u  $ 0.7 pF to vdd, sized for the leakage balance over the corners

* fast start
* For a time after en rises, a copy of the output branch at 16 times its current drives the
* filter through a bypass of Nfilt1 and Nfilt2. The copies' mismatch against Npo and Nno would
* stay on the filter (about 15 mV at 1 sigma), so when the first timer ends the copies turn off
* and the bypass stays on with the running branch alone until a second timer ends, four times the
* first phase later. Each timer is a capacitor discharged by a copy of the core's current, so both
* follow the branch's own time constant on the filter (0.33 us after a first phase of 0.93 us in a
* mismatch seed at tt).
Npt timer en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ resets the timer to vdd while disabled
Ntim timer b vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ half of Nn1, about 0.7 uA
Ncap_t vss timer vss vss nmos_lvt l=1u nfin=300 asej=6.6e-14 adej=6.6e-14 psej=20.4u pdej=20.4u  $ 0.45 pF, 200 to 330 ns over the corners
Ninv1_n sense timer vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ threshold near vdd/2, where Ntim is still saturated
Ninv1_p sense timer vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv1_n
Ninv2_n running sense vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ sharpens the slow edge of the timer
Ninv2_p running sense vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv2_n
Nnand_n1 fast_b running nand vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand_n2 nand en vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand_p1 fast_b en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand_p2 fast_b running vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Ninv_n fast fast_b vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ drives four gate switches
Ninv_p fast fast_b vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ as Ninv_n

* second phase
* The settling timer is held at vdd while en is low and while the copies drive, and starts when
* they stop, so the running branch gets the whole second phase whatever the first one took.
Npst1 settle_timer en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ resets the settling timer while disabled
Npst2 settle_timer fast_b vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ holds it through the first phase against Nstim's 0.7 uA
Nstim settle_timer b vss vss nmos_lvt l=40n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ntim
Ncap_st vss settle_timer vss vss nmos_lvt l=1u nfin=1200 asej=2.64e-13 adej=2.64e-13 psej=81.6u pdej=81.6u  $ 4x Ncap_t, so the second phase lasts four times the first
Ninv3_n settle_sense settle_timer vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv1_n
Ninv3_p settle_sense settle_timer vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv1_n
Ninv4_n settling settle_sense vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv2_n
Ninv4_p settling settle_sense vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Ninv2_n
Nnand2_n1 bypass_b settling nand2 vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand2_n2 nand2 en vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand2_p1 bypass_b en vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Nnand2_p2 bypass_b settling vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ static control, minimum
Ninv5_n bypass bypass_b vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ drives the bypass
Ninv5_p bypass bypass_b vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ as Ninv5_n

* The copies are switched at their gates, so neither carries a series device and the ratio holds.
Nnof hdr_ref gate_n vss vss nmos_lvt l=40n nfin=224 asej=4.93e-14 adej=4.93e-14 psej=15232n pdej=15232n  $ 16x Nno
Npof hdr_ref gate_p vdd vdd pmos_lvt l=20n nfin=32 asej=7.04e-15 adej=7.04e-15 psej=2176n pdej=2176n  $ 16x Npo
Nsw_n1 gate_n fast b vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ gate switch, carries no DC current
Nsw_p1 gate_n fast_b b vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Nsw_n1
Noff_n gate_n fast_b vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ holds Nnof off
Nsw_n2 gate_p fast hdr_ref vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ gate switch, carries no DC current
Nsw_p2 gate_p fast_b hdr_ref vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ as Nsw_n2
Noff_p gate_p fast vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n  $ holds Npof off
Nby_n hdr_bias bypass hdr_ref vss nmos_lvt l=20n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ bypass of the filter resistors, a few hundred ohms with its twin at the 0.35 V of the node
Nby_p hdr_bias bypass_b hdr_ref vdd pmos_lvt l=20n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ as Nby_n

* wires
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_hdr_ref hdr_ref vss {0.15f*wire_scale}
Cw_filter filter vss {0.15f*wire_scale}
Cw_hdr_bias hdr_bias vss {0.15f*wire_scale}
Cw_timer timer vss {0.15f*wire_scale}
Cw_sense sense vss {0.15f*wire_scale}
Cw_running running vss {0.15f*wire_scale}
Cw_nand nand vss {0.15f*wire_scale}
Cw_fast fast vss {0.15f*wire_scale}
Cw_fast_b fast_b vss {0.15f*wire_scale}
Cw_gate_n gate_n vss {0.15f*wire_scale}
Cw_gate_p gate_p vss {0.15f*wire_scale}
Cw_settle_timer settle_timer vss {0.15f*wire_scale}
Cw_settle_sense settle_sense vss {0.15f*wire_scale}
Cw_settling settling vss {0.15f*wire_scale}
Cw_nand2 nand2 vss {0.15f*wire_scale}
Cw_bypass bypass vss {0.15f*wire_scale}
Cw_bypass_b bypass_b vss {0.15f*wire_scale}
.ends iref
