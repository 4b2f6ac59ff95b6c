moltick divider testbench

* Include
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.include ../spice/div2.sp
.include ../spice/divcount.sp

* Options
* The temperature goes in as an option, so a corner's .temp still takes precedence.
.option method=trap temp=25

* Parameters
.param vdd=0.7 cap_scale=1.0 wire_scale=1.0
.param fin=4e9 bit0=0 bit1=1 bit2=0 trel=0.5n
.csparam fin={fin}
.csparam vsupply={vdd}

* Force
.subckt benchinv in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
Np out in vdd vdd pmos_lvt l=20n nfin=2 asej=4.4e-16 adej=4.4e-16 psej=136n pdej=136n
.ends benchinv

* Supplies ramp up from zero because the operating point with every TSPC node held
* only by leakage does not converge at -40 C.
Vsup vdd 0 pwl(0 0 20p {vdd})
Vdut vdut 0 pwl(0 0 20p {vdd})

Vclk clk_src 0 pulse({vdd} 0 40p 15p 15p {0.5/fin-15p} {1/fin})
Xclk clk_src fout vdd 0 benchinv

Vrd rst_div 0 pwl(0 {vdd} 100p {vdd} 115p 0)
Xrd rst_div rst_div_n vdd 0 benchinv
Vrc rst_cnt 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Xrc rst_cnt rst_cnt_n vdd 0 benchinv

Vb0 bit0 0 {vdd*bit0}
Vb1 bit1 0 {vdd*bit1}
Vb2 bit2 0 {vdd*bit2}
Rb0 bit0 n0 1k
Rb1 bit1 n1 1k
Rb2 bit2 n2 1k

* DUT
Xdiv1 fout rst_div_n f2 f2b vdut 0 div2
Xdiv2 f2 rst_div_n clk_sd clk_sdb vdut 0 div2
Xcount f2 n0 n1 n2 rst_cnt_n fb vdut 0 divcount

* PFD and logic clock inputs as loads
Xfbload fb fb_load vdd 0 benchinv
Cfb fb 0 1f
Xsdload clk_sd sd_load vdd 0 benchinv
Csd clk_sd 0 1f

* Probe
.control
let vh = vsupply/2

* cases: input frequency, n and counter release time
* Every release is at least 50 ps clear of the counter's recovery window, which spans
* 20 to 45 ps before a clk edge over the corners.
compose fins values 4e9    4e9    4e9    3e9    3e9    6.7e9  6.7e9
compose nsel values 0      2      4      0      4      0      4
compose rels values 0.40n  0.53n  0.66n  0.45n  0.62n  0.41n  0.58n
let nperiods = 1

let periods = 0
let miscounts = 0
let reset_leaks = 0
let first_min = 99
let first_max = -99
let fb_duty_n12 = 0
let fb_duty_n16 = 0
let fb_duty_n20 = 0
let clk_fb_delay_ps = 0
let fout_fb_delay_ps = 0
let power_uw = 0
let k = 0
while k < length(fins)
  let f = fins[k]
  let nn = nsel[k]
  let r = rels[k]
  let b2 = floor(nn/4)
  let b1 = floor((nn - 4*b2)/2)
  let b0 = nn - 4*b2 - 2*b1
  alterparam fin = $&f
  alterparam trel = $&r
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  let ndiv = 12 + 2*nn
  let tin = 1/f
  let tstop = r + (nperiods*ndiv + 4)*tin
  tran 1p $&tstop

* fb must stay low in reset
  let trst = -1
  meas tran trst when v(rst_cnt_n)=$&vh rise=1
  meas tran fbpeak max v(fb) from=200p to=$&trst
  if fbpeak > vh
    let reset_leaks = reset_leaks + 1
  end

* first fb edge after release, counted in clk edges
  let tclk = -1
  let tfb = -1
  meas tran tclk when v(f2)=$&vh rise=1 td=$&trst
  meas tran tfb when v(fb)=$&vh rise=1 td=$&trst
  let first = 1 + floor((tfb - tclk)/(2*tin))
  let lead_ps = (tclk - trst)*1e12
  if first < first_min
    let first_min = first
  end
  if first > first_max
    let first_max = first
  end

* divided periods and duty
  let duty = 0
  let j = 1
  while j <= nperiods
    let jn = j + 1
    let ta = -1
    let tb = -1
    let tf = -1
    meas tran ta when v(fb)=$&vh rise=$&j td=$&trst
    meas tran tb when v(fb)=$&vh rise=$&jn td=$&trst
    meas tran tf when v(fb)=$&vh fall=1 td=$&ta
    let cycles = (tb - ta)/tin
    let periods = periods + 1
    if ta < 0 or tb < 0 or abs(cycles - ndiv) > 0.5
      let miscounts = miscounts + 1
    end
    let duty = duty + (tf - ta)/(tb - ta)/nperiods
    let j = j + 1
  end
  echo "fin $&f Hz, N $&ndiv: fb period $&cycles input cycles, first clk edge $&lead_ps ps after release, first fb edge on clk edge $&first, duty $&duty"
  if f = 4e9 and nn = 0
    let fb_duty_n12 = duty
  end
  if f = 4e9 and nn = 4
    let fb_duty_n20 = duty
  end

* delays and power at the design point
  if f = 4e9 and nn = 2
    let fb_duty_n16 = duty
    let tclk = -1
    let tfout = -1
    let tw = tb - 2*tin
    meas tran tclk when v(f2)=$&vh rise=1 td=$&tw
    let tw = tclk - tin
    meas tran tfout when v(fout)=$&vh rise=1 td=$&tw
    let clk_fb_delay_ps = (tb - tclk)*1e12
    let fout_fb_delay_ps = (tb - tfout)*1e12
    meas tran idut avg i(Vdut) from=$&ta to=$&tb
    let power_uw = -idut*vsupply*1e6
  end
  let k = k + 1
end

print periods
print miscounts
print reset_leaks
print first_min
print first_max
print fb_duty_n12
print fb_duty_n16
print fb_duty_n20
print clk_fb_delay_ps
print fout_fb_delay_ps
print power_uw
.endc

.end
