interpolator_codes: every code transition at 4.8 and 2.8 GHz
* ------------------------------------------------------------
* interpolator_codes.sp: edge error over all 64 codes
* ------------------------------------------------------------
.include header.sp
.include cells.sp
.options method=trap

* ------------------------------------------------------------
* timing
* ------------------------------------------------------------
* x pulses repeat every eight periods; a code is applied 1.15 T after x0
* and latched by x5 of that cycle, so it forms the edge of the next cycle.
.param period = 208.333p
.param tdiv   = {8*period}
.param t0     = 200p
.param edge   = 15p
.func  tc(n)  {t0 + n*tdiv + 1.15*period}
.csparam cperiod = {period}
.csparam ct0     = {t0}
.csparam half    = {vdd/2}
.csparam cvdd    = {vdd}

* ------------------------------------------------------------
* supplies
* ------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vdut    vddi    0       {vdd}

* ------------------------------------------------------------
* quadrature edges behind 200 ohm
* ------------------------------------------------------------
Vx0     sx0    0  pulse(0 {vdd} {t0+0*period/4-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Vx1     sx1    0  pulse(0 {vdd} {t0+1*period/4-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Vx2     sx2    0  pulse(0 {vdd} {t0+2*period/4-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Vx3     sx3    0  pulse(0 {vdd} {t0+3*period/4-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Vx4     sx4    0  pulse(0 {vdd} {t0+4*period/4-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Vx5     sx5    0  pulse(0 {vdd} {t0+1.5*period-edge/2} {edge} {edge} {4*period-edge} {tdiv})
Rx0     sx0    x0  200
Rx1     sx1    x1  200
Rx2     sx2    x2  200
Rx3     sx3    x3  200
Rx4     sx4    x4  200
Rx5     sx5    x5  200

* ------------------------------------------------------------
* code bits through logic drivers
* ------------------------------------------------------------
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vq0     sq0   0 pwl(
+ 0 {0*vdd} {tc(16)-7.5p} {0*vdd} {tc(16)+7.5p} {1*vdd} {tc(32)-7.5p} {1*vdd} {tc(32)+7.5p} {0*vdd} {tc(48)-7.5p} {0*vdd} {tc(48)+7.5p} {1*vdd}
+ {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd} {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_q0    vdd_logic 0 sq0 q0 logic_driver
Vq1     sq1   0 pwl(
+ 0 {0*vdd} {tc(32)-7.5p} {0*vdd} {tc(32)+7.5p} {1*vdd} {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd}
+ {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_q1    vdd_logic 0 sq1 q1 logic_driver
Vw0     sw0   0 pwl(
+ 0 {0*vdd} {tc(1)-7.5p} {0*vdd} {tc(1)+7.5p} {1*vdd} {tc(2)-7.5p} {1*vdd} {tc(2)+7.5p} {0*vdd} {tc(3)-7.5p} {0*vdd} {tc(3)+7.5p} {1*vdd}
+ {tc(4)-7.5p} {1*vdd} {tc(4)+7.5p} {0*vdd} {tc(5)-7.5p} {0*vdd} {tc(5)+7.5p} {1*vdd} {tc(6)-7.5p} {1*vdd} {tc(6)+7.5p} {0*vdd} {tc(7)-7.5p} {0*vdd} {tc(7)+7.5p} {1*vdd}
+ {tc(8)-7.5p} {1*vdd} {tc(8)+7.5p} {0*vdd} {tc(9)-7.5p} {0*vdd} {tc(9)+7.5p} {1*vdd} {tc(10)-7.5p} {1*vdd} {tc(10)+7.5p} {0*vdd} {tc(11)-7.5p} {0*vdd} {tc(11)+7.5p} {1*vdd}
+ {tc(12)-7.5p} {1*vdd} {tc(12)+7.5p} {0*vdd} {tc(13)-7.5p} {0*vdd} {tc(13)+7.5p} {1*vdd} {tc(14)-7.5p} {1*vdd} {tc(14)+7.5p} {0*vdd} {tc(15)-7.5p} {0*vdd} {tc(15)+7.5p} {1*vdd}
+ {tc(16)-7.5p} {1*vdd} {tc(16)+7.5p} {0*vdd} {tc(17)-7.5p} {0*vdd} {tc(17)+7.5p} {1*vdd} {tc(18)-7.5p} {1*vdd} {tc(18)+7.5p} {0*vdd} {tc(19)-7.5p} {0*vdd} {tc(19)+7.5p} {1*vdd}
+ {tc(20)-7.5p} {1*vdd} {tc(20)+7.5p} {0*vdd} {tc(21)-7.5p} {0*vdd} {tc(21)+7.5p} {1*vdd} {tc(22)-7.5p} {1*vdd} {tc(22)+7.5p} {0*vdd} {tc(23)-7.5p} {0*vdd} {tc(23)+7.5p} {1*vdd}
+ {tc(24)-7.5p} {1*vdd} {tc(24)+7.5p} {0*vdd} {tc(25)-7.5p} {0*vdd} {tc(25)+7.5p} {1*vdd} {tc(26)-7.5p} {1*vdd} {tc(26)+7.5p} {0*vdd} {tc(27)-7.5p} {0*vdd} {tc(27)+7.5p} {1*vdd}
+ {tc(28)-7.5p} {1*vdd} {tc(28)+7.5p} {0*vdd} {tc(29)-7.5p} {0*vdd} {tc(29)+7.5p} {1*vdd} {tc(30)-7.5p} {1*vdd} {tc(30)+7.5p} {0*vdd} {tc(31)-7.5p} {0*vdd} {tc(31)+7.5p} {1*vdd}
+ {tc(32)-7.5p} {1*vdd} {tc(32)+7.5p} {0*vdd} {tc(33)-7.5p} {0*vdd} {tc(33)+7.5p} {1*vdd} {tc(34)-7.5p} {1*vdd} {tc(34)+7.5p} {0*vdd} {tc(35)-7.5p} {0*vdd} {tc(35)+7.5p} {1*vdd}
+ {tc(36)-7.5p} {1*vdd} {tc(36)+7.5p} {0*vdd} {tc(37)-7.5p} {0*vdd} {tc(37)+7.5p} {1*vdd} {tc(38)-7.5p} {1*vdd} {tc(38)+7.5p} {0*vdd} {tc(39)-7.5p} {0*vdd} {tc(39)+7.5p} {1*vdd}
+ {tc(40)-7.5p} {1*vdd} {tc(40)+7.5p} {0*vdd} {tc(41)-7.5p} {0*vdd} {tc(41)+7.5p} {1*vdd} {tc(42)-7.5p} {1*vdd} {tc(42)+7.5p} {0*vdd} {tc(43)-7.5p} {0*vdd} {tc(43)+7.5p} {1*vdd}
+ {tc(44)-7.5p} {1*vdd} {tc(44)+7.5p} {0*vdd} {tc(45)-7.5p} {0*vdd} {tc(45)+7.5p} {1*vdd} {tc(46)-7.5p} {1*vdd} {tc(46)+7.5p} {0*vdd} {tc(47)-7.5p} {0*vdd} {tc(47)+7.5p} {1*vdd}
+ {tc(48)-7.5p} {1*vdd} {tc(48)+7.5p} {0*vdd} {tc(49)-7.5p} {0*vdd} {tc(49)+7.5p} {1*vdd} {tc(50)-7.5p} {1*vdd} {tc(50)+7.5p} {0*vdd} {tc(51)-7.5p} {0*vdd} {tc(51)+7.5p} {1*vdd}
+ {tc(52)-7.5p} {1*vdd} {tc(52)+7.5p} {0*vdd} {tc(53)-7.5p} {0*vdd} {tc(53)+7.5p} {1*vdd} {tc(54)-7.5p} {1*vdd} {tc(54)+7.5p} {0*vdd} {tc(55)-7.5p} {0*vdd} {tc(55)+7.5p} {1*vdd}
+ {tc(56)-7.5p} {1*vdd} {tc(56)+7.5p} {0*vdd} {tc(57)-7.5p} {0*vdd} {tc(57)+7.5p} {1*vdd} {tc(58)-7.5p} {1*vdd} {tc(58)+7.5p} {0*vdd} {tc(59)-7.5p} {0*vdd} {tc(59)+7.5p} {1*vdd}
+ {tc(60)-7.5p} {1*vdd} {tc(60)+7.5p} {0*vdd} {tc(61)-7.5p} {0*vdd} {tc(61)+7.5p} {1*vdd} {tc(62)-7.5p} {1*vdd} {tc(62)+7.5p} {0*vdd} {tc(63)-7.5p} {0*vdd} {tc(63)+7.5p} {1*vdd}
+ {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd} {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_w0    vdd_logic 0 sw0 w0 logic_driver
Vw1     sw1   0 pwl(
+ 0 {0*vdd} {tc(2)-7.5p} {0*vdd} {tc(2)+7.5p} {1*vdd} {tc(4)-7.5p} {1*vdd} {tc(4)+7.5p} {0*vdd} {tc(6)-7.5p} {0*vdd} {tc(6)+7.5p} {1*vdd}
+ {tc(8)-7.5p} {1*vdd} {tc(8)+7.5p} {0*vdd} {tc(10)-7.5p} {0*vdd} {tc(10)+7.5p} {1*vdd} {tc(12)-7.5p} {1*vdd} {tc(12)+7.5p} {0*vdd} {tc(14)-7.5p} {0*vdd} {tc(14)+7.5p} {1*vdd}
+ {tc(16)-7.5p} {1*vdd} {tc(16)+7.5p} {0*vdd} {tc(18)-7.5p} {0*vdd} {tc(18)+7.5p} {1*vdd} {tc(20)-7.5p} {1*vdd} {tc(20)+7.5p} {0*vdd} {tc(22)-7.5p} {0*vdd} {tc(22)+7.5p} {1*vdd}
+ {tc(24)-7.5p} {1*vdd} {tc(24)+7.5p} {0*vdd} {tc(26)-7.5p} {0*vdd} {tc(26)+7.5p} {1*vdd} {tc(28)-7.5p} {1*vdd} {tc(28)+7.5p} {0*vdd} {tc(30)-7.5p} {0*vdd} {tc(30)+7.5p} {1*vdd}
+ {tc(32)-7.5p} {1*vdd} {tc(32)+7.5p} {0*vdd} {tc(34)-7.5p} {0*vdd} {tc(34)+7.5p} {1*vdd} {tc(36)-7.5p} {1*vdd} {tc(36)+7.5p} {0*vdd} {tc(38)-7.5p} {0*vdd} {tc(38)+7.5p} {1*vdd}
+ {tc(40)-7.5p} {1*vdd} {tc(40)+7.5p} {0*vdd} {tc(42)-7.5p} {0*vdd} {tc(42)+7.5p} {1*vdd} {tc(44)-7.5p} {1*vdd} {tc(44)+7.5p} {0*vdd} {tc(46)-7.5p} {0*vdd} {tc(46)+7.5p} {1*vdd}
+ {tc(48)-7.5p} {1*vdd} {tc(48)+7.5p} {0*vdd} {tc(50)-7.5p} {0*vdd} {tc(50)+7.5p} {1*vdd} {tc(52)-7.5p} {1*vdd} {tc(52)+7.5p} {0*vdd} {tc(54)-7.5p} {0*vdd} {tc(54)+7.5p} {1*vdd}
+ {tc(56)-7.5p} {1*vdd} {tc(56)+7.5p} {0*vdd} {tc(58)-7.5p} {0*vdd} {tc(58)+7.5p} {1*vdd} {tc(60)-7.5p} {1*vdd} {tc(60)+7.5p} {0*vdd} {tc(62)-7.5p} {0*vdd} {tc(62)+7.5p} {1*vdd}
+ {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd} {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_w1    vdd_logic 0 sw1 w1 logic_driver
Vw2     sw2   0 pwl(
+ 0 {0*vdd} {tc(4)-7.5p} {0*vdd} {tc(4)+7.5p} {1*vdd} {tc(8)-7.5p} {1*vdd} {tc(8)+7.5p} {0*vdd} {tc(12)-7.5p} {0*vdd} {tc(12)+7.5p} {1*vdd}
+ {tc(16)-7.5p} {1*vdd} {tc(16)+7.5p} {0*vdd} {tc(20)-7.5p} {0*vdd} {tc(20)+7.5p} {1*vdd} {tc(24)-7.5p} {1*vdd} {tc(24)+7.5p} {0*vdd} {tc(28)-7.5p} {0*vdd} {tc(28)+7.5p} {1*vdd}
+ {tc(32)-7.5p} {1*vdd} {tc(32)+7.5p} {0*vdd} {tc(36)-7.5p} {0*vdd} {tc(36)+7.5p} {1*vdd} {tc(40)-7.5p} {1*vdd} {tc(40)+7.5p} {0*vdd} {tc(44)-7.5p} {0*vdd} {tc(44)+7.5p} {1*vdd}
+ {tc(48)-7.5p} {1*vdd} {tc(48)+7.5p} {0*vdd} {tc(52)-7.5p} {0*vdd} {tc(52)+7.5p} {1*vdd} {tc(56)-7.5p} {1*vdd} {tc(56)+7.5p} {0*vdd} {tc(60)-7.5p} {0*vdd} {tc(60)+7.5p} {1*vdd}
+ {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd} {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_w2    vdd_logic 0 sw2 w2 logic_driver
Vw3     sw3   0 pwl(
+ 0 {0*vdd} {tc(8)-7.5p} {0*vdd} {tc(8)+7.5p} {1*vdd} {tc(16)-7.5p} {1*vdd} {tc(16)+7.5p} {0*vdd} {tc(24)-7.5p} {0*vdd} {tc(24)+7.5p} {1*vdd}
+ {tc(32)-7.5p} {1*vdd} {tc(32)+7.5p} {0*vdd} {tc(40)-7.5p} {0*vdd} {tc(40)+7.5p} {1*vdd} {tc(48)-7.5p} {1*vdd} {tc(48)+7.5p} {0*vdd} {tc(56)-7.5p} {0*vdd} {tc(56)+7.5p} {1*vdd}
+ {tc(64)-7.5p} {1*vdd} {tc(64)+7.5p} {0*vdd} {tc(65)-7.5p} {0*vdd} {tc(65)+7.5p} {1*vdd} {tc(66)-7.5p} {1*vdd} {tc(66)+7.5p} {0*vdd}
+ )
Xld_w3    vdd_logic 0 sw3 w3 logic_driver

* ------------------------------------------------------------
* interpolator, loaded by the quantizer's div input and its wire
* ------------------------------------------------------------
Xdut    vddi 0 x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 out interpolator
Cload   out     0       2f

.control
* The transient starts from zero (uic): the operating point of the flops
* does not converge at ff, -40 C. Cycle 0 settles and is not measured.
compose codes values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 0 63 0
compose periods values 208.333e-12 357.143e-12 0
compose steps values 1e-12 2e-12 0
let ncodes = 67
let idx = 0
foreach tag 48 28
  let p = periods[idx]
  let hmax = steps[idx]
  alterparam period = $&p
  reset
  let tstop = ct0 + (ncodes + 1)*8*p
  tran 0.5p $&tstop 0 $&hmax uic
  let reached_ns = time[length(time)-1]*1e9
  echo "reached_ns = $&reached_ns"

  * edge error of cycle k+1 against x0 + code*T/64
  let errs = vector(ncodes)
  let touts = vector(ncodes)
  let vhigh = 10
  let vlow = -10
  let k = 0
  while k < ncodes
    let tx0 = ct0 + (k + 1)*8*cperiod
    meas tran tout when v(out)=half rise=1 td=$&tx0
    let touts[k] = tout
    let errs[k] = tout - tx0 - codes[k]*cperiod/64
    let wa = tx0 + 2.5*cperiod
    let wb = tx0 + 3.9*cperiod
    meas tran vmin min v(out) from=$&wa to=$&wb
    let wa = tx0 + 6.5*cperiod
    let wb = tx0 + 7.9*cperiod
    meas tran vmax max v(out) from=$&wa to=$&wb
    if vmin lt vhigh
      let vhigh = vmin
    end
    if vmax gt vlow
      let vlow = vmax
    end
    let k = k + 1
  end

  * figures; the fixed delay is the midrange of the errors
  let lsb = cperiod/64
  let fixed = (maximum(errs) + minimum(errs))/2
  let inl = maximum(abs(errs - fixed))/lsb
  let dnl = 0
  let k = 1
  while k < ncodes
    if codes[k] eq codes[k-1] + 1
      let step = abs((errs[k] - errs[k-1])/lsb)
      if step gt dnl
        let dnl = step
      end
    end
    let k = k + 1
  end
  let fixed_ps = fixed*1e12
  let delay0_ps = errs[0]*1e12
  let lsb_ps = lsb*1e12
  echo "interp_inl_steps_$tag = $&inl"
  echo "interp_dnl_steps_$tag = $&dnl"
  echo "interp_fixed_ps_$tag = $&fixed_ps"
  echo "interp_code0_delay_ps_$tag = $&delay0_ps"
  echo "interp_step_ps_$tag = $&lsb_ps"
  echo "interp_out_high_min_v_$tag = $&vhigh"
  echo "interp_out_low_max_v_$tag = $&vlow"
  let k = 0
  while k < ncodes
    let e_ps = (errs[k] - fixed)*1e12
    let c = codes[k]
    echo "edge $&c $&e_ps"
    let k = k + 1
  end
  let pw = -mean(i(vdut))*cvdd*1e3
  echo "interp_power_mw_$tag = $&pw"
  let idx = idx + 1
end
.endc
.end
