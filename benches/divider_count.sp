* divider_count: modulus sequence, reset and delay at 4.8 GHz
* ------------------------------------------------------------
* divider_count.sp: moduli 8 to 31 counted at 4.8 GHz
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param fclk = 4.8g
.param tclk = {1/fclk}
.param td   = 100p
.param tcq  = 30p
.param tedge = 15p

* supplies
Vdd     vdd     0       {vdd}
Vdiv    vdd_div 0       {vdd}

* clock, c0 behind the buffer's impedance
Vclk    clks    0       pulse(0 {vdd} {td} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clks    clk     100
Cw_clk  clk     0       {2f*wscale}

* reset from the logic, launched by the c0 edges e0 and e1, released again at e2
.param te0 = {td+8*tclk+20p}
.param te1 = {td+204*tclk+20p}
.param te2 = {td+216*tclk+20p}
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vrst    rsts    0       pwl(0 {vdd} {te0} {vdd} {te0+tedge} 0 {te1} 0 {te1+tedge} {vdd} {te2} {vdd} {te2+tedge} 0)
Xld_rst   vdd_logic 0 rsts rst logic_driver

* modulus words, changed 1.2 T after out rises, the last four 2.0 T after
.param tm1  = {td+15*tclk+tcq+1.2*tclk}    $ to 17
.param tm2  = {td+32*tclk+tcq+1.2*tclk}    $ to 15
.param tm3  = {td+47*tclk+tcq+1.2*tclk}    $ to 18
.param tm4  = {td+65*tclk+tcq+1.2*tclk}    $ to 10
.param tm5  = {td+75*tclk+tcq+1.2*tclk}    $ to 21
.param tm6  = {td+96*tclk+tcq+1.2*tclk}    $ to 8
.param tm7  = {td+104*tclk+tcq+1.2*tclk}    $ to 31
.param tm8  = {td+135*tclk+tcq+2.0*tclk}    $ to 13
.param tm9  = {td+148*tclk+tcq+2.0*tclk}    $ to 20
.param tm10 = {td+168*tclk+tcq+2.0*tclk}    $ to 11
.param tm11 = {td+179*tclk+tcq+2.0*tclk}    $ to 19
Vm0     m0s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} {vdd} {tm2} {vdd} {tm2+tedge} {vdd}
+ {tm3} {vdd} {tm3+tedge} 0 {tm4} 0 {tm4+tedge} 0 {tm5} 0 {tm5+tedge} {vdd}
+ {tm6} {vdd} {tm6+tedge} 0 {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} {vdd}
+ {tm9} {vdd} {tm9+tedge} 0 {tm10} 0 {tm10+tedge} {vdd} {tm11} {vdd} {tm11+tedge} {vdd})
Xld_m0    vdd_logic 0 m0s m0 logic_driver
Vm1     m1s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd}
+ {tm3} {vdd} {tm3+tedge} {vdd} {tm4} {vdd} {tm4+tedge} {vdd} {tm5} {vdd} {tm5+tedge} 0
+ {tm6} 0 {tm6+tedge} 0 {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} 0
+ {tm9} 0 {tm9+tedge} 0 {tm10} 0 {tm10+tedge} {vdd} {tm11} {vdd} {tm11+tedge} {vdd})
Xld_m1    vdd_logic 0 m1s m1 logic_driver
Vm2     m2s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd}
+ {tm3} {vdd} {tm3+tedge} 0 {tm4} 0 {tm4+tedge} 0 {tm5} 0 {tm5+tedge} {vdd}
+ {tm6} {vdd} {tm6+tedge} 0 {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} {vdd}
+ {tm9} {vdd} {tm9+tedge} {vdd} {tm10} {vdd} {tm10+tedge} 0 {tm11} 0 {tm11+tedge} 0)
Xld_m2    vdd_logic 0 m2s m2 logic_driver
Vm3     m3s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd}
+ {tm3} {vdd} {tm3+tedge} 0 {tm4} 0 {tm4+tedge} {vdd} {tm5} {vdd} {tm5+tedge} 0
+ {tm6} 0 {tm6+tedge} {vdd} {tm7} {vdd} {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} {vdd}
+ {tm9} {vdd} {tm9+tedge} 0 {tm10} 0 {tm10+tedge} {vdd} {tm11} {vdd} {tm11+tedge} 0)
Xld_m3    vdd_logic 0 m3s m3 logic_driver
Vm4     m4s     0       pwl(
+ 0 {vdd} {tm1} {vdd} {tm1+tedge} {vdd} {tm2} {vdd} {tm2+tedge} 0
+ {tm3} 0 {tm3+tedge} {vdd} {tm4} {vdd} {tm4+tedge} 0 {tm5} 0 {tm5+tedge} {vdd}
+ {tm6} {vdd} {tm6+tedge} 0 {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} 0
+ {tm9} 0 {tm9+tedge} {vdd} {tm10} {vdd} {tm10+tedge} 0 {tm11} 0 {tm11+tedge} {vdd})
Xld_m4    vdd_logic 0 m4s m4 logic_driver

* divider, loaded by the retimer's input and its wire
Xdiv    vdd_div 0 clk rst m0 m1 m2 m3 m4 out divider
Cload   out     0       1f
Cw_out  out     0       {2f*wscale}

.options method=trap rshunt=1e9
.tran 1p {td+227*tclk} 0 1p

.control
run
let half = v(vdd)[0]/2

* clock period and phase at the divider's pin
meas tran tc1 when v(clk)=$&half rise=2
meas tran tc2 when v(clk)=$&half rise=102
let tper = (tc2-tc1)/100
let f_ghz = 1e-9/tper
echo "clk_ghz = $&f_ghz"

* out rising and falling edges
let nout = 13
let tr = vector(nout)
let tf = vector(nout)
let k = 0
while k < nout
  let kk = k+1
  meas tran tx when v(out)=$&half rise=$&kk
  let tr[k] = tx
  if kk < nout
    meas tran ty when v(out)=$&half fall=$&kk
    let tf[k] = ty
  end
  let k = k+1
end

* counted periods against the modulus commanded
compose expect values 17 15 18 10 21 8 31 13 20 11 19
let errors = 0
let high_min = 100
let low_min = 100
let delay_min = 1
let delay_max = 0
let k = 0
while k < 11
  let count = floor((tr[k+1]-tr[k])/tper+0.5)
  let high = (tf[k]-tr[k])/tper
  let low = count-high
  if count <> expect[k]
    let errors = errors+1
  end
  if expect[k] >= 10
    if high < high_min
      let high_min = high
    end
    if low < low_min
      let low_min = low
    end
  end
  let commanded = expect[k]
  echo "cycle $&k: commanded $&commanded counted $&count high $&high"
  let k = k+1
end
echo "count_errors = $&errors"
echo "high_min_periods = $&high_min"
echo "low_min_periods = $&low_min"

* clk-to-out delay of every rising edge
let k = 0
while k < 12
  let delay = tr[k]-tc1-floor((tr[k]-tc1)/tper)*tper
  if delay < delay_min
    let delay_min = delay
  end
  if delay > delay_max
    let delay_max = delay
  end
  let k = k+1
end
let div_delay_ps = delay_min*1e12
let div_delay_max_ps = delay_max*1e12
echo "div_delay_ps = $&div_delay_ps"
echo "div_delay_max_ps = $&div_delay_max_ps"

* reset: out held low, first edge a fixed number of periods after release
let te0 = tc1+7*tper
let te1 = tc1+203*tper
let te2 = tc1+215*tper
let first_periods = floor((tr[0]-te0)/tper)
let again_periods = floor((tr[12]-te2)/tper)
echo "first_out_periods = $&first_periods"
echo "reset_again_periods = $&again_periods"
meas tran vreset1 max v(out) from=0 to=$&te0
let t_hold = te1+3*tper
meas tran vreset2 max v(out) from=$&t_hold to=$&te2
let reset_out_max_v = max(vreset1, vreset2)
echo "reset_out_max_v = $&reset_out_max_v"

* supply power over the counted cycles
let t_end = tr[11]
meas tran idiv avg i(Vdiv) from=$&te0 to=$&t_end
let power_uw = -idiv*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"

let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
.endc
.end
