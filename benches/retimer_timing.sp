* retimer_timing: X0..X5 from the divider's edge at 4.8 and 2.8 GHz
* ------------------------------------------------------------
* retimer_timing.sp: retimed edges, spacing and hop margins
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param fclk = 4.8g
.param tclk = {1/fclk}
.param td   = 100p
.param tedge = 15p
.param e0   = 3
.param modulus_periods = 12

* supplies
Vdd     vdd     0       {vdd}
Vdiv    vdd_div 0       {vdd}
Vret    vdd_ret 0       {vdd}

* quadrature clocks behind the buffers' impedance
Vc0     c0s     0       pulse(0 {vdd} {td+0*tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rc0     c0s     c0      100
Cw_c0   c0      0       {2f*wscale}
Vc90    c90s    0       pulse(0 {vdd} {td+1*tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rc90    c90s    c90     100
Cw_c90  c90     0       {2f*wscale}
Vc180   c180s   0       pulse(0 {vdd} {td+2*tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rc180   c180s   c180    100
Cw_c180 c180    0       {2f*wscale}
Vc270   c270s   0       pulse(0 {vdd} {td+3*tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rc270   c270s   c270    100
Cw_c270 c270    0       {2f*wscale}

* reset released after the c0 edge e0, modulus 12
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vrst    rsts    0       pwl(0 {vdd} {td+e0*tclk+20p} {vdd} {td+e0*tclk+20p+tedge} 0)
Xld_rst   vdd_logic 0 rsts rst logic_driver
Vmh     mh      0       {vdd}
Vml     ml      0       0

* divider launches in on c0, the retimer's load is its next stage
Xdiv    vdd_div 0 c0 rst ml ml mh mh ml in divider
Cw_in   in      0       {2f*wscale}
Xret    vdd_ret 0 rst in c0 c90 c180 c270 x0 x1 x2 x3 x4 x5 retimer
Cx0     x0      0       1.5f
Cx1     x1      0       1.5f
Cx2     x2      0       1.5f
Cx3     x3      0       1.5f
Cx4     x4      0       1.5f
Cx5     x5      0       1.5f

.options method=trap rshunt=1e9
.tran 1p {td+(e0+8+2*modulus_periods)*tclk} 0 1p

.control
foreach tag 48 28
  if $tag = 28
    alterparam fclk=2.8g
  else
    alterparam fclk=4.8g
  end
  reset
  run
  let half = v(vdd)[0]/2

  * period, and the c0 edge that launches the second rising edge of in
  meas tran tc1 when v(c0)=$&half rise=2
  meas tran tc2 when v(c0)=$&half rise=12
  let tper = (tc2-tc1)/10
  meas tran tin when v(in)=$&half rise=2
  let tlaunch = tc1+floor((tin-tc1)/tper)*tper

  * retimed edges against the launching c0 edge, and against their own clock
  let tx = vector(6)
  let delay = vector(6)
  let k = 0
  meas tran tmp when v(x0)=$&half rise=1 td=$&tin
  let tx[0] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c0)=$&half rise=1 td=$&tfrom
  let delay[0] = tx[0]-tmp
  let xps = (tx[0]-tlaunch)*1e12
  let xper = (tx[0]-tlaunch)/tper
  echo "x0_ps_$tag = $&xps"
  echo "x0_periods_$tag = $&xper"
  meas tran tmp when v(x1)=$&half rise=1 td=$&tin
  let tx[1] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c90)=$&half rise=1 td=$&tfrom
  let delay[1] = tx[1]-tmp
  let xps = (tx[1]-tlaunch)*1e12
  let xper = (tx[1]-tlaunch)/tper
  echo "x1_ps_$tag = $&xps"
  echo "x1_periods_$tag = $&xper"
  meas tran tmp when v(x2)=$&half rise=1 td=$&tin
  let tx[2] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c180)=$&half rise=1 td=$&tfrom
  let delay[2] = tx[2]-tmp
  let xps = (tx[2]-tlaunch)*1e12
  let xper = (tx[2]-tlaunch)/tper
  echo "x2_ps_$tag = $&xps"
  echo "x2_periods_$tag = $&xper"
  meas tran tmp when v(x3)=$&half rise=1 td=$&tin
  let tx[3] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c270)=$&half rise=1 td=$&tfrom
  let delay[3] = tx[3]-tmp
  let xps = (tx[3]-tlaunch)*1e12
  let xper = (tx[3]-tlaunch)/tper
  echo "x3_ps_$tag = $&xps"
  echo "x3_periods_$tag = $&xper"
  meas tran tmp when v(x4)=$&half rise=1 td=$&tin
  let tx[4] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c0)=$&half rise=1 td=$&tfrom
  let delay[4] = tx[4]-tmp
  let xps = (tx[4]-tlaunch)*1e12
  let xper = (tx[4]-tlaunch)/tper
  echo "x4_ps_$tag = $&xps"
  echo "x4_periods_$tag = $&xper"
  meas tran tmp when v(x5)=$&half rise=1 td=$&tin
  let tx[5] = tmp
  let tfrom = tmp-0.6*tper
  meas tran tmp when v(c180)=$&half rise=1 td=$&tfrom
  let delay[5] = tx[5]-tmp
  let xps = (tx[5]-tlaunch)*1e12
  let xper = (tx[5]-tlaunch)/tper
  echo "x5_ps_$tag = $&xps"
  echo "x5_periods_$tag = $&xper"
  let spacing_max = 0
  let k = 1
  while k < 5
    let err = abs(delay[k]-delay[0])*1e12
    if err > spacing_max
      let spacing_max = err
    end
    let k = k+1
  end
  let x4_step_ps = (tx[4]-tx[0]-tper)*1e12
  let clk_to_x_ps = delay[0]*1e12
  echo "spacing_error_ps_$tag = $&spacing_max"
  echo "x4_minus_period_ps_$tag = $&x4_step_ps"
  echo "clk_to_x_ps_$tag = $&clk_to_x_ps"

  * setup margin of every hop, rising and falling data, as a share of the period
  let margin_min = 1
  let hm = 1
  meas tran tdat when v(in)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(in)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop0_in_c180_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(xret.a)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c0)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(xret.a)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c0)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop1_a_c0_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(xret.a)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c90)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(xret.a)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c90)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop2_a_c90_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(x0)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(x0)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop3_x0_c180_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(x1)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c270)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(x1)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c270)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop4_x1_c270_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(x2)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c0)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(x2)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c0)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop5_x2_c0_margin_$tag = $&hm"
  let hm = 1
  meas tran tdat when v(x4)=$&half rise=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  meas tran tdat when v(x4)=$&half fall=1 td=$&tlaunch
  meas tran tcap when v(c180)=$&half rise=1 td=$&tdat
  let m = (tcap-tdat)/tper
  if m < hm
    let hm = m
  end
  if hm < margin_min
    let margin_min = hm
  end
  echo "hop6_x4_c180_margin_$tag = $&hm"
  echo "setup_margin_min_$tag = $&margin_min"

  * supply power of each block
  let tstart = tc1+6*tper
  let tstop = tx[5]
  meas tran iret avg i(Vret) from=$&tstart to=$&tstop
  meas tran idiv avg i(Vdiv) from=$&tstart to=$&tstop
  let pret = -iret*v(vdd)[0]*1e6
  let pdiv = -idiv*v(vdd)[0]*1e6
  echo "retimer_power_uw_$tag = $&pret"
  echo "divider_power_uw_$tag = $&pdiv"
  let reached_ns = time[length(time)-1]*1e9
  echo "reached_ns_$tag = $&reached_ns"
end
echo "reached_ns = $&reached_ns"
.endc
.end
