* three-stage inverter ring with a PMOS header that also cuts the ring in standby
.subckt ring n1 n2 n3 hdr_bias hdr_ref hdr_off hdr_hold vdd vss

* header
Nheader vring gate vdd vdd pmos_lvt l=20n nfin=650 asej=1.43e-13 adej=1.43e-13 psej=44200n pdej=44200n  $ same length as the 2-fin iref diode; starves the fast corner more than the slow one, which narrows the spread of the range over corners

* standby
* The header's gate reaches hdr_bias through a T-switch. In standby hdr_off pulls the gate to vdd
* and opens the gate-side half, and hdr_hold opens the filter-side half and holds the middle node
* on hdr_ref, the reference's diode. The gate-side leak then lands on the diode's low impedance
* instead of the filter. On wake hdr_off falls first, so the gate's charge also goes to the diode,
* and hdr_hold falls once the gate has settled.
Nsb_inv_n hdr_on hdr_off vss vss nmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ drives the gate-side switch and the pull within the restart
Nsb_inv_p hdr_on hdr_off vdd vdd pmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ as Nsb_inv_n
Nhold_inv_n hold_b hdr_hold vss vss nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ drives the filter-side switch, which has no restart to meet
Nhold_inv_p hold_b hdr_hold vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ as Nhold_inv_n
Ngate_n gate hdr_on mid vss nmos_lvt l=20n nfin=384 asej=8.448e-14 adej=8.448e-14 psej=26112n pdej=26112n  $ NMOS alone, because in standby its gate sits 0.34 V below its source and it leaks far less than a PMOS half would; 384 fins put its thermal noise below the header's own
Nfilt_n mid hold_b hdr_bias vss nmos_lvt l=20n nfin=192 asej=4.224e-14 adej=4.224e-14 psej=13056n pdej=13056n  $ filter-side half; its thermal noise reaches the header unfiltered, as the gate side's does, and 192 fins put it below the header's own
Nfilt_p mid hdr_hold hdr_bias vdd pmos_lvt l=20n nfin=192 asej=4.224e-14 adej=4.224e-14 psej=13056n pdej=13056n  $ as Nfilt_n; both sides sit near 0.34 V, where both halves conduct
Nhold_n mid hdr_hold hdr_ref vss nmos_lvt l=20n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ holds the middle node on the diode; on wake the header's gate charge lifts the diode by about 150 mV at tt, and 16 fins bring it back within 4 mV in 4.5 ns
Nhold_p mid hold_b hdr_ref vdd pmos_lvt l=20n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n  $ as Nhold_n
Npull gate hdr_on vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ pulls the gate to vdd within 1 ns of standby
Nstop vring hdr_off vss vss nmos_lvt l=20n nfin=32 asej=7.04e-15 adej=7.04e-15 psej=2176n pdej=2176n  $ shunt that holds the ring's supply near 0 V on the header's off current, so the stages stop instead of crawling at about 90 mV; off while running, so it carries no ring current
Nrest n1 hdr_off vss vss nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n  $ takes the buffered node to vss in standby; without it the stopped node drifted through mid-rail for microseconds at ss and -40 C and drew crowbar current in the output buffer

* leak replica
* Running, Npull's off current flows from vdd through the T-switch into hdr_bias, and the filter's
* resistance turns it into part of the filter's offset from the diode, 6.4 mV at ss_hot. In standby
* the T-switch cuts it off, and without a stand-in the filter fell 7.7 mV over a long standby at
* ss_hot. An equal device, off in the same way, feeds hdr_bias in standby instead.
Nleak replica hdr_hold vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n  $ as Npull; pulls the replica to vdd while running and leaks as Npull does in standby
Nleak_sw replica hdr_hold hdr_bias vss nmos_lvt l=20n nfin=8 asej=1.76e-15 adej=1.76e-15 psej=544n pdej=544n  $ NMOS alone, so running its gate sits 0.34 V below its source and it barely leaks from vdd into the filter

* stages
Np1 n2 n1 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ 2x length for flicker; 200 fins match the NMOS edge
Nn1 n2 n1 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ 2x length for flicker; with the header, 154 fins put 5.0 GHz at ss_hot and 3.0 GHz at ff_cold over a quarter of the fine range from the rails
Np2 n3 n2 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ as Np1
Nn2 n3 n2 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ as Nn1
Np3 n1 n3 vring vdd pmos_lvt l=40n nfin=200 asej=4.4e-14 adej=4.4e-14 psej=13600n pdej=13600n  $ as Np1
Nn3 n1 n3 vss vss nmos_lvt l=40n nfin=154 asej=3.388e-14 adej=3.388e-14 psej=10472n pdej=10472n  $ as Nn1

* wires
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_vring vring vss {0.15f*wire_scale}
Cw_gate gate vss {0.15f*wire_scale}
Cw_hdr_on hdr_on vss {0.15f*wire_scale}
Cw_hold_b hold_b vss {0.15f*wire_scale}
Cw_mid mid vss {0.15f*wire_scale}
Cw_replica replica vss {0.15f*wire_scale}

.ends ring
