* iref start-up and output buffer testbench

* The signoff header sets the corner (models, temperature, vdd, cap_scale and wire_scale) and the
* netlist brings iref, outbuf and div2, so this deck names neither.

** Options
.option method=trap

** Force
* Supply ramps in 1 ns. One reference has en tied to the supply, the other holds en low until 20 ns.
Vsup sup_src 0 PWL(0 0 1n {vdd})
Rsup sup_src vdd_ref 1
Rena vdd_ref en_a 1k
Venb enb_src 0 PWL(0 0 20n 0 20.015n {vdd})
Renb enb_src en_b 1k

* clock for the buffer from 40 ns
Vdrv vdd_drv 0 {vdd}
Vclk clk_src 0 PULSE(0 {vdd} 40n 15p 15p 110p 250p)
Rclk clk_src clk_r 100
Nd1p clk_d1 clk_r vdd_drv vdd_drv pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n
Nd1n clk_d1 clk_r 0 0 nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n
Nd2p clk_d2 clk_d1 vdd_drv vdd_drv pmos_lvt l=20n nfin=24 asej=5.28e-15 adej=5.28e-15 psej=1632n pdej=1632n
Nd2n clk_d2 clk_d1 0 0 nmos_lvt l=20n nfin=16 asej=3.52e-15 adej=3.52e-15 psej=1088n pdej=1088n
* ring stage stand-in, about 43 ps 20-80% edges on the node at tt
Nd3p ring clk_d2 vdd_drv vdd_drv pmos_lvt l=40n nfin=128 asej=2.816e-14 adej=2.816e-14 psej=8704n pdej=8704n
Nd3n ring clk_d2 0 0 nmos_lvt l=40n nfin=96 asej=2.112e-14 adej=2.112e-14 psej=6528n pdej=6528n
* ring node with its banks
Cring ring 0 {250f*cap_scale}
Vinm ring in 0

Vbuf vdd_buf 0 {vdd}

** DUT
Vmeter vdd_ref vdd_iref 0
Xrefa en_a hdr_a ref_a vdd_iref 0 iref
Xrefb en_b hdr_b ref_b vdd_ref 0 iref
Xbuf in out tap vdd_buf 0 outbuf

* loads: ring header drawing about 2 mA, first divider, clk_out
Nhdra vring_a hdr_a vdd_ref vdd_ref pmos_lvt l=20n nfin=1000 asej=2.2e-13 adej=2.2e-13 psej=68000n pdej=68000n
Rringa vring_a 0 330
Nhdrb vring_b hdr_b vdd_ref vdd_ref pmos_lvt l=20n nfin=1000 asej=2.2e-13 adej=2.2e-13 psej=68000n pdej=68000n
Rringb vring_b 0 330
Vdiv vdd_div 0 {vdd}
Xhalf tap vdd_div half half_b vdd_div 0 div2
Cload out 0 20f

** Probe
* replicas of the output diode, drains held at hdr_bias, read the reference current
Vrepa vdd_ref rep_sa 0
Erepa rep_da 0 hdr_a 0 1
Nrepa rep_da hdr_a rep_sa vdd_ref pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Vrepb vdd_ref rep_sb 0
Erepb rep_db 0 hdr_b 0 1
Nrepb rep_db hdr_b rep_sb vdd_ref pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n

** Control
.control
save v(hdr_a) v(hdr_b) i(vrepa) i(vrepb) i(vmeter) v(in) v(out) v(tap) i(vbuf) i(vinm) v(vdd_buf)
tran 1p 45n

* start from the supply ramp, settled within 2% of the level at 15 to 20 ns
meas tran iref_sup avg i(vrepa) from=15n to=20n
let late = abs(i(vrepa)/iref_sup - 1) gt 0.02
let t_settle_sup = vecmax(time*late*(time lt 20n))
meas tran vhdr avg v(hdr_a) from=15n to=20n
meas tran isup avg i(vmeter) from=15n to=20n

* start from en at 20 ns, settled within 2% of the level at 35 to 40 ns
meas tran iref_off avg i(vrepb) from=15n to=20n
meas tran vhdr_off avg v(hdr_b) from=15n to=20n
meas tran iref_en avg i(vrepb) from=35n to=40n
let late = abs(i(vrepb)/iref_en - 1) gt 0.02
let t_settle_en = vecmax(time*late*(time gt 20n)*(time lt 40n)) - 20n

* buffer, one cycle after 44 ns
let vsup = v(vdd_buf)[0]
let vh = 0.5*vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
meas tran tin_r when v(in)=$&vh rise=1 from=44n
let t0 = tin_r - 50p
meas tran tin_f when v(in)=$&vh fall=1 from=$&tin_r
let t1 = tin_f - 50p
meas tran in_r20 when v(in)=$&v20 rise=1 from=$&t0
meas tran in_r80 when v(in)=$&v80 rise=1 from=$&t0
meas tran tout_f when v(out)=$&vh fall=1 from=$&tin_r
meas tran out_f80 when v(out)=$&v80 fall=1 from=$&t0
meas tran out_f20 when v(out)=$&v20 fall=1 from=$&t0
meas tran tout_r when v(out)=$&vh rise=1 from=$&tin_f
meas tran out_r20 when v(out)=$&v20 rise=1 from=$&t1
meas tran out_r80 when v(out)=$&v80 rise=1 from=$&t1
meas tran ttap_r when v(tap)=$&vh rise=1 from=$&tin_r
meas tran tap_r20 when v(tap)=$&v20 rise=1 from=$&t0
meas tran tap_r80 when v(tap)=$&v80 rise=1 from=$&t0
meas tran ttap_f when v(tap)=$&vh fall=1 from=$&tin_f
meas tran tap_f80 when v(tap)=$&v80 fall=1 from=$&t1
meas tran tap_f20 when v(tap)=$&v20 fall=1 from=$&t1
meas tran ibuf avg i(vbuf) from=42n to=45n

* input charge over half a period around each edge
let t2 = tin_r - 62.5p
let t3 = tin_r + 62.5p
let t4 = tin_r + 187.5p
meas tran qin_r integ i(vinm) from=$&t2 to=$&t3
meas tran qin_f integ i(vinm) from=$&t3 to=$&t4

* figures
let hdr_bias_v = vhdr
let iref_sup_ua = iref_sup*1e6
let iref_en_ua = iref_en*1e6
let iref_off_na = iref_off*1e9
let hdr_bias_off_v = vhdr_off
let t_settle_sup_ns = t_settle_sup*1e9
let t_settle_en_ns = t_settle_en*1e9
let iref_power_uw = vsup*isup*1e6
let in_rise_ps = (in_r80 - in_r20)*1e12
let tpd_out_rise_ps = (tout_r - tin_f)*1e12
let tpd_out_fall_ps = (tout_f - tin_r)*1e12
let tpd_tap_rise_ps = (ttap_r - tin_r)*1e12
let tpd_tap_fall_ps = (ttap_f - tin_f)*1e12
let out_rise_ps = (out_r80 - out_r20)*1e12
let out_fall_ps = (out_f20 - out_f80)*1e12
let tap_rise_ps = (tap_r80 - tap_r20)*1e12
let tap_fall_ps = (tap_f20 - tap_f80)*1e12
let outbuf_power_uw = -vsup*ibuf*1e6
let outbuf_cin_ff = 0.5*(abs(qin_r) + abs(qin_f))/vsup*1e15
echo "hdr_bias_v = $&hdr_bias_v"
echo "iref_sup_ua = $&iref_sup_ua"
echo "iref_en_ua = $&iref_en_ua"
echo "iref_off_na = $&iref_off_na"
echo "hdr_bias_off_v = $&hdr_bias_off_v"
echo "t_settle_sup_ns = $&t_settle_sup_ns"
echo "t_settle_en_ns = $&t_settle_en_ns"
echo "iref_power_uw = $&iref_power_uw"
echo "in_rise_ps = $&in_rise_ps"
echo "tpd_out_rise_ps = $&tpd_out_rise_ps"
echo "tpd_out_fall_ps = $&tpd_out_fall_ps"
echo "tpd_tap_rise_ps = $&tpd_tap_rise_ps"
echo "tpd_tap_fall_ps = $&tpd_tap_fall_ps"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "outbuf_power_uw = $&outbuf_power_uw"
echo "outbuf_cin_ff = $&outbuf_cin_ff"
.endc

.end
