moltick proportional units on the DCO: frequency shift and gain over the ring cycle

* Include
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/ring.sp
.include ../spice/prop_bank.sp
.include ../spice/fine_bank.sp
.include ../spice/band_bank.sp
.include ../spice/dco.sp

* Options
.option method=trap

* Parameters
* Corner for a run on its own. Drop these two lines when a header in front of the deck sets the
* corner, because ngspice keeps the last .param of a name.
.param vdd=0.7 cap_scale=1.0 wire_scale=1.0
.temp 25
.param band_code=4 w_code=4
.param up_hold=0 up_delay=1 up_period=1
.param dn_hold=0 dn_delay=1 dn_period=1
.param up_width=40p dn_width=40p

* Force
Vdd vdd 0 {vdd}
Vss vss 0 0

* Keep the net called vdd off the DCO instance line. From its 100th node on, ngspice reads a node
* named like a .param as that parameter.
Vdco vdd vdd_dco 0

* header bias as in the current reference
Nbias hdr_bias hdr_bias vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Ibias hdr_bias vss 10u
Voff off_drive vss 0
Roff off_drive hdr_off 1k

* register bits and codes
Vw0 w0_drive vss {vdd*(w_code - 2*floor(w_code/2))}
Rw0 w0_drive w0 1k
Vw1 w1_drive vss {vdd*(floor(w_code/2) - 2*floor(w_code/4))}
Rw1 w1_drive w1 1k
Vw2 w2_drive vss {vdd*floor(w_code/4)}
Rw2 w2_drive w2 1k
Vband0 band0_drive vss {vdd*(band_code - 2*floor(band_code/2))}
Rband0 band0_drive band0 1k
Vband1 band1_drive vss {vdd*(floor(band_code/2) - 2*floor(band_code/4))}
Rband1 band1_drive band1 1k
Vband2 band2_drive vss {vdd*(floor(band_code/4) - 2*floor(band_code/8))}
Rband2 band2_drive band2 1k
Vband3 band3_drive vss {vdd*floor(band_code/8)}
Rband3 band3_drive band3 1k
Vfine_on fine_on_drive vss {vdd}
Rfine_on fine_on_drive fine_on 1k
Vfine_off fine_off_drive vss 0
Rfine_off fine_off_drive fine_off 1k

* UP and DN, each through an output stage like the detector's
Vup_drive up_drive vss pulse({up_hold*vdd} {vdd} {up_delay} 15p 15p {up_width-15p} {up_period})
Rup up_drive up_in 1k
Nup_first_n up_mid up_in vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nup_first_p up_mid up_in vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Nup_out_n up up_mid vss vss nmos_lvt l=20n nfin=5 asej=1.1e-15 adej=1.1e-15 psej=340n pdej=340n
Nup_out_p up up_mid vdd vdd pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n
Vdn_drive dn_drive vss pulse({dn_hold*vdd} {vdd} {dn_delay} 15p 15p {dn_width-15p} {dn_period})
Rdn dn_drive dn_in 1k
Ndn_first_n dn_mid dn_in vss vss nmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Ndn_first_p dn_mid dn_in vdd vdd pmos_lvt l=20n nfin=3 asej=6.6e-16 adej=6.6e-16 psej=204n pdej=204n
Ndn_out_n dn dn_mid vss vss nmos_lvt l=20n nfin=5 asej=1.1e-15 adej=1.1e-15 psej=340n pdej=340n
Ndn_out_p dn dn_mid vdd vdd pmos_lvt l=20n nfin=6 asej=1.32e-15 adej=1.32e-15 psej=408n pdej=408n

* DUT
* band 4 and fine code 64 put the ring near 4.0 GHz at tt
Xdco n1 n2 n3 up dn w0 w1 w2
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on
+ fine_on fine_on fine_on fine_on fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ fine_off fine_off fine_off fine_off fine_off fine_off fine_off
+ band0 band1 band2 band3 hdr_bias hdr_off vdd_dco vss dco

* next stage on n1, the output buffer's first inverter
Nload_n load n1 vss vss nmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n
Nload_p load n1 vdd vdd pmos_lvt l=20n nfin=4 asej=8.8e-16 adej=8.8e-16 psej=272n pdej=272n

.ic v(n1)=0

* Control
.control
set num_threads=1
set failures = 0

* rest frequency over 6 periods after the start-up
tran 1p 4n
let t_start = -1
let t_stop = -1
meas tran t_start when v(n1)=0.35 rise=3
meas tran t_stop when v(n1)=0.35 rise=9
if t_start < 0 | t_stop < 0
  let count = $failures + 1
  set failures = "$&count"
end
let period = (t_stop - t_start)/6
let f_rest = 1e-9/period
echo "f_rest_ghz = $&f_rest"
set period_rest = "$&period"
set f_rest = "$&f_rest"

* Held runs stop late enough for four periods at 25% below the rest frequency.
let stop = t_start + 7*period
set held_stop = "$&stop"
destroy all

* held UP, DN and both at each weight
foreach w 1 2 4 7
  foreach state up dn both
    alterparam w_code=$w
    strcmp is_up $state up
    strcmp is_dn $state dn
    strcmp is_both $state both
    alterparam up_hold=0
    alterparam dn_hold=0
    if $is_up = 0 | $is_both = 0
      alterparam up_hold=1
    end
    if $is_dn = 0 | $is_both = 0
      alterparam dn_hold=1
    end
    reset
    tran 1p $held_stop
    let t_start = -1
    let t_stop = -1
    meas tran t_start when v(n1)=0.35 rise=3
    meas tran t_stop when v(n1)=0.35 rise=7
    if t_start < 0 | t_stop < 0
      let count = $failures + 1
      set failures = "$&count"
    else
      let shift = 100*(4e-9/(t_stop - t_start)/$f_rest - 1)
      echo "{$state}_shift_w{$w}_pct = $&shift"
      if $is_up = 0 & $w = 4
        set up_shift_w4 = "$&shift"
      end
    end
    destroy all
  end
end
alterparam up_hold=0
alterparam dn_hold=0
alterparam w_code=4

* Landing-phase sweeps at weight 4, one pulse every 4.1 periods so that each lands about a tenth of
* a period later in the ring cycle than the one before. A pulse is judged by the third rising edge
* after the last one ahead of it, against the periods just before and after, which removes the slow
* drift of the header bias.
* lone: a 40 ps UP pulse. zero: UP and DN together for 40 ps, as the detector's reset pulse in lock.
foreach sweep lone zero
  strcmp is_lone $sweep lone
  let period = $period_rest
  let first = 1.5n
  let spacing = 4.1*period
  let stop = first + 12*spacing + 0.1n
  alterparam up_delay=$&first
  alterparam up_period=$&spacing
  alterparam up_width=40p
  alterparam dn_width=40p
  if $is_lone = 0
    alterparam dn_delay=1
  else
    alterparam dn_delay=$&first
    alterparam dn_period=$&spacing
  end
  reset
  tran 1p $&stop
  let advance = vector(12)
  let k = 0
  while k < 12
    let landing = first + 7.5p + k*spacing
    let search = landing - period
    let before = -1
    let previous = -1
    let after = -1
    let next = -1
    meas tran before when v(n1)=0.35 rise=1 td=$&search
    let search = before - 1.5*period
    meas tran previous when v(n1)=0.35 rise=1 td=$&search
    let search = before + period/2
    meas tran after when v(n1)=0.35 rise=3 td=$&search
    let search = after + period/2
    meas tran next when v(n1)=0.35 rise=1 td=$&search
    if before < 0 | previous < 0 | after < 0 | next < 0
      let count = $failures + 1
      set failures = "$&count"
    end
    let local = (before - previous + next - after)/2
    let advance[k] = 3*local - (after - before)
    let point_phase = (landing - before)/local
    let point_advance = advance[k]/1p
    echo "{$sweep}{$&k}_phase = $&point_phase"
    echo "{$sweep}{$&k}_advance_ps = $&point_advance"
    let k = k + 1
  end
  let mean_advance = mean(advance)
  if $is_lone = 0
    let shift = 100*mean_advance/40p
    let gain_min = vecmin(advance)/mean_advance
    let gain_max = vecmax(advance)/mean_advance
    echo "pulse_shift_mean_pct = $&shift"
    echo "gain_min = $&gain_min"
    echo "gain_max = $&gain_max"
  else
    let zero_advance = mean_advance/1p
    let zero_min = vecmin(advance)/1p
    let zero_max = vecmax(advance)/1p
    let zero_offset = 100*zero_advance/$up_shift_w4
    echo "zero_advance_ps = $&zero_advance"
    echo "zero_advance_min_ps = $&zero_min"
    echo "zero_advance_max_ps = $&zero_max"
    echo "zero_offset_ps = $&zero_offset"
  end
  destroy all
end
echo "failed_measures = $failures"
.endc

.end
