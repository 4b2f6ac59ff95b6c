* moltick PFD and arbiter testbench, fb-ref skew sweep

* Include
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.include ../spice/pfd.sp

* Options
.option method=trap noinit

* Parameters
.param vdd=0.7
.param cap_scale=1.0
.param wire_scale=1.0
.temp 25
.param skew=10p
.param t1=1n
.param edge=17p
.param t_enable=0.3n
.param lead1={skew}
.param lead2={-skew}
.param lead3={skew}
.param fb1={t1+lead1}
.param fb2={t1+4n+lead2}
.param fb3={t1+8n+lead3}

* Force
* PWL rather than PULSE, because PULSE drops sub-fs delay steps at ns times.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref ref_src 0 PWL(0 {vdd} {t1} {vdd} {t1+edge} 0 {t1+2n} 0 {t1+2n+edge} {vdd}
+ {t1+4n} {vdd} {t1+4n+edge} 0 {t1+6n} 0 {t1+6n+edge} {vdd}
+ {t1+8n} {vdd} {t1+8n+edge} 0 {t1+10n} 0 {t1+10n+edge} {vdd})
Vfb fb_src 0 PWL(0 {vdd} {fb1} {vdd} {fb1+edge} 0 {fb1+2n} 0 {fb1+2n+edge} {vdd}
+ {fb2} {vdd} {fb2+edge} 0 {fb2+2n} 0 {fb2+2n+edge} {vdd}
+ {fb3} {vdd} {fb3+edge} 0 {fb3+2n} 0 {fb3+2n+edge} {vdd})
Ven en_src 0 PWL(0 {vdd} {t_enable} {vdd} {t_enable+edge} 0)

* source impedance
Nref_p ref ref_src vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nref_n ref ref_src vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nfb_p fb fb_src vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nfb_n fb fb_src vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Nen_p en en_src vdd vdd pmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Nen_n en en_src vss vss nmos_lvt l=20n nfin=1 asej=2.2e-16 adej=2.2e-16 psej=68n pdej=68n
Cw_ref ref 0 {0.15f*wire_scale}
Cw_fb fb 0 {0.15f*wire_scale}
Cw_en en 0 {0.15f*wire_scale}

* DUT
Xpfd ref fb en up dn early vdd vss pfd

* proportional driver inputs and the capture flop
Cload_up up 0 2f
Cload_dn dn 0 2f
Cload_early early 0 0.5f

* Control
* A sweep run has three reference edges. fb lags by skew on the first and
* third and leads on the second, so early must rise once and fall once.
* The arbiter keeps about 10 fs of its last decision, so the balance point is
* searched after a 50 ps lag (early rising) and after a 50 ps lead (early
* falling), and each fine run repeats that history before the tested edge.
.control
let reset_min = 1e6
let reset_max = 0
let dead_zone = 0
let wrong = 0
let wrong_fine = 0
let glitches = 0
let settle_max = -1
let settle_fine_max = -1
let balance_rise = 0
let balance_fall = 0

foreach pass 1 2 3
  if $pass = 2
    foreach direction 1 2
      if $direction = 1
        alterparam lead1 = 50p
      else
        alterparam lead1 = -50p
      end
      let low = -1p
      let high = 1p
      let step = 0
      while step < 16
        let middle = (low + high)/2
        alterparam lead2 = $&middle
        reset
        tran 1p 5.6n 0 1p
        if v(early)[length(v(early))-1] > 0.5*v(vdd)[0]
          let low = middle
        else
          let high = middle
        end
        destroy all
        let step = step + 1
      end
      if $direction = 1
        let balance_rise = (low + high)/2
      else
        let balance_fall = (low + high)/2
      end
    end
    let balance_rise_fs = balance_rise*1e15
    let balance_fall_fs = balance_fall*1e15
    echo "balance_rise_fs = $&balance_rise_fs"
    echo "balance_fall_fs = $&balance_fall_fs"
  else
    if $pass = 1
      set points = ( 200p 100p 50p 20p 10p 5p 2p 1p 0.5p 0.2p 0.1p )
      set runs = ( 0 )
    else
      set points = ( 1p 0.1p 10f 1f 0.2f )
      set runs = ( 1 2 )
    end
    foreach s $points
      let skew_now = $s
      let label = skew_now*1e12
      foreach run $runs
        if $run = 0
          alterparam skew = $s
          set cycles = ( 2 3 )
          let stop = 11.3n
        else
          if $run = 1
            alterparam lead1 = 50p
            let lead = balance_rise - skew_now
          else
            alterparam lead1 = -50p
            let lead = balance_fall + skew_now
          end
          alterparam lead2 = $&lead
          set cycles = ( 2 )
          let stop = 7.3n
        end
        reset
        tran 1p $&stop 0 1p
        let mid = 0.5*v(vdd)[0]
        let hi = 0.9*v(vdd)[0]
        let lo = 0.1*v(vdd)[0]

        foreach k $cycles
          if $k = 2
            set sign = -
            let expect = 1
          else
            set sign = +
            let expect = 0
          end
          if $run = 2
            set sign = +
            let expect = 0
          end

          * edges at the inputs and outputs
          let t_ref = -1
          let t_fb = -1
          let up_rise = -1
          let up_fall = -1
          let dn_rise = -1
          let dn_fall = -1
          meas tran t_ref WHEN v(ref)=$&mid RISE=$k
          meas tran t_fb WHEN v(fb)=$&mid RISE=$k
          meas tran up_rise WHEN v(up)=$&mid RISE=$k
          meas tran up_fall WHEN v(up)=$&mid FALL=$k
          meas tran dn_rise WHEN v(dn)=$&mid RISE=$k
          meas tran dn_fall WHEN v(dn)=$&mid FALL=$k
          let first = t_ref
          let later = t_fb
          if t_fb < t_ref
            let first = t_fb
            let later = t_ref
          end
          let up_ps = (up_fall - up_rise)*1e12
          let dn_ps = (dn_fall - dn_rise)*1e12
          let net_ps = up_ps - dn_ps
          let last_rise = up_rise
          if dn_rise > up_rise
            let last_rise = dn_rise
          end
          let first_fall = up_fall
          if dn_fall < up_fall
            let first_fall = dn_fall
          end
          let reset_ps = (first_fall - last_rise)*1e12

          * early settling, hold for 2 ns and glitches
          let window = first - 50p
          let settle = -1
          let cross_2 = 1
          if expect = 1
            meas tran settle WHEN v(early)=$&hi RISE=1 TD=$&window
          else
            meas tran settle WHEN v(early)=$&lo FALL=1 TD=$&window
          end
          meas tran cross_2 WHEN v(early)=$&mid CROSS=2 TD=$&window
          let sample = later + 2n
          let held = -1
          meas tran held FIND v(early) AT=$&sample
          let settle_ps = -999
          if settle > 0
            let settle_ps = (settle - later)*1e12
          end
          let glitch = 0
          if cross_2 < first + 4n - 50p
            let glitch = 1
          end
          let correct = 0
          if expect = 1
            if held > hi
              let correct = 1
            end
          else
            if held > -lo
              if held < lo
                let correct = 1
              end
            end
          end

          if $pass = 1
            echo "up_ps[$sign$&label] = $&up_ps"
            echo "dn_ps[$sign$&label] = $&dn_ps"
            echo "net_ps[$sign$&label] = $&net_ps"
            echo "reset_ps[$sign$&label] = $&reset_ps"
            echo "early_ok[$sign$&label] = $&correct"
            echo "early_settle_ps[$sign$&label] = $&settle_ps"
            echo "early_glitch[$sign$&label] = $&glitch"
            if reset_ps < reset_min
              let reset_min = reset_ps
            end
            if reset_ps > reset_max
              let reset_max = reset_ps
            end
            if correct = 0
              let wrong = wrong + 1
            end
            if settle_ps > settle_max
              let settle_max = settle_ps
            end
            if abs(abs(net_ps) - skew_now*1e12) > 0.5*skew_now*1e12
              if skew_now*1e12 > dead_zone
                let dead_zone = skew_now*1e12
              end
            end
          else
            echo "balance_early_ok[$sign$&label] = $&correct"
            echo "balance_settle_ps[$sign$&label] = $&settle_ps"
            echo "balance_glitch[$sign$&label] = $&glitch"
            if correct = 0
              let wrong_fine = wrong_fine + 1
            end
            if settle_ps > settle_fine_max
              let settle_fine_max = settle_ps
            end
          end
          let glitches = glitches + glitch
        end
        destroy all
      end
    end
  end
end

* disabled PFD sees both edges
alterparam lead1 = 50p
alterparam t_enable = 20n
reset
tran 1p 1.6n 0 1p
let disabled_up_mv = 1000*vecmax(v(up))
let disabled_dn_mv = 1000*vecmax(v(dn))

echo "reset_ps_min = $&reset_min"
echo "reset_ps_max = $&reset_max"
echo "dead_zone_ps = $&dead_zone"
echo "early_wrong = $&wrong"
echo "early_settle_ps_max = $&settle_max"
echo "balance_early_wrong = $&wrong_fine"
echo "balance_settle_ps_max = $&settle_fine_max"
echo "early_glitches = $&glitches"
echo "disabled_up_mv = $&disabled_up_mv"
echo "disabled_dn_mv = $&disabled_dn_mv"
.endc

.end
