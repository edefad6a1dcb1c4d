* divider_duty: high time over moduli 10 to 21 at the top band
* ------------------------------------------------------------
* divider_duty.sp: output high fraction over moduli 10 to 21
* ------------------------------------------------------------
.include header.sp
.include cells.sp

* clock about 5 % above the ring's fastest band at each corner
.param fclk  = {vdd < 0.68 ? 5.8g : vdd < 0.72 ? 7.3g : 9.2g}
.param tclk  = {1/fclk}
.param td    = 100p
.param tcq   = 30p
.param tedge = 15p

* supplies
Vdd     vdd     0       {vdd}
Vdiv    vdd_div 0       {vdd}

* clock, c0 behind the buffer's impedance
Vclk    clks    0       pulse(0 {vdd} {td} {tedge} {tedge} {tclk/2-tedge} {tclk})
Rclk    clks    clk     100
Cw_clk  clk     0       {2f*wscale}

* reset from the logic, released after the c0 edge e0
.param te0 = {td+8*tclk+20p}
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vrst    rsts    0       pwl(0 {vdd} {te0} {vdd} {te0+tedge} 0)
Xld_rst   vdd_logic 0 rsts rst logic_driver

* ------------------------------------------------------------
* modulus words, changed 1.2 T after out rises
* ------------------------------------------------------------
* The order swaps range every cycle, as the loop does near ratio 16.
.param tm1  = {td+15*tclk+tcq+1.2*tclk}     $ to 10
.param tm2  = {td+25*tclk+tcq+1.2*tclk}     $ to 21
.param tm3  = {td+46*tclk+tcq+1.2*tclk}     $ to 11
.param tm4  = {td+57*tclk+tcq+1.2*tclk}     $ to 20
.param tm5  = {td+77*tclk+tcq+1.2*tclk}     $ to 12
.param tm6  = {td+89*tclk+tcq+1.2*tclk}     $ to 19
.param tm7  = {td+108*tclk+tcq+1.2*tclk}    $ to 13
.param tm8  = {td+121*tclk+tcq+1.2*tclk}    $ to 18
.param tm9  = {td+139*tclk+tcq+1.2*tclk}    $ to 14
.param tm10 = {td+153*tclk+tcq+1.2*tclk}    $ to 17
.param tm11 = {td+170*tclk+tcq+1.2*tclk}    $ to 15
.param tm12 = {td+185*tclk+tcq+1.2*tclk}    $ to 16
.param tstop = {td+202*tclk}

Vm0     m0s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd} {tm3} {vdd} {tm3+tedge} {vdd}
+ {tm4} {vdd} {tm4+tedge} 0 {tm5} 0 {tm5+tedge} 0 {tm6} 0 {tm6+tedge} {vdd}
+ {tm7} {vdd} {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} 0 {tm9} 0 {tm9+tedge} 0
+ {tm10} 0 {tm10+tedge} {vdd} {tm11} {vdd} {tm11+tedge} {vdd} {tm12} {vdd} {tm12+tedge} 0)
Xld_m0    vdd_logic 0 m0s m0 logic_driver
Vm1     m1s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} {vdd} {tm2} {vdd} {tm2+tedge} 0 {tm3} 0 {tm3+tedge} {vdd}
+ {tm4} {vdd} {tm4+tedge} 0 {tm5} 0 {tm5+tedge} 0 {tm6} 0 {tm6+tedge} {vdd}
+ {tm7} {vdd} {tm7+tedge} 0 {tm8} 0 {tm8+tedge} {vdd} {tm9} {vdd} {tm9+tedge} {vdd}
+ {tm10} {vdd} {tm10+tedge} 0 {tm11} 0 {tm11+tedge} {vdd} {tm12} {vdd} {tm12+tedge} 0)
Xld_m1    vdd_logic 0 m1s m1 logic_driver
Vm2     m2s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd} {tm3} {vdd} {tm3+tedge} 0
+ {tm4} 0 {tm4+tedge} {vdd} {tm5} {vdd} {tm5+tedge} {vdd} {tm6} {vdd} {tm6+tedge} 0
+ {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} 0 {tm9} 0 {tm9+tedge} {vdd}
+ {tm10} {vdd} {tm10+tedge} 0 {tm11} 0 {tm11+tedge} {vdd} {tm12} {vdd} {tm12+tedge} 0)
Xld_m2    vdd_logic 0 m2s m2 logic_driver
Vm3     m3s     0       pwl(
+ 0 0 {tm1} 0 {tm1+tedge} {vdd} {tm2} {vdd} {tm2+tedge} 0 {tm3} 0 {tm3+tedge} {vdd}
+ {tm4} {vdd} {tm4+tedge} 0 {tm5} 0 {tm5+tedge} {vdd} {tm6} {vdd} {tm6+tedge} 0
+ {tm7} 0 {tm7+tedge} {vdd} {tm8} {vdd} {tm8+tedge} 0 {tm9} 0 {tm9+tedge} {vdd}
+ {tm10} {vdd} {tm10+tedge} 0 {tm11} 0 {tm11+tedge} {vdd} {tm12} {vdd} {tm12+tedge} 0)
Xld_m3    vdd_logic 0 m3s m3 logic_driver
Vm4     m4s     0       pwl(
+ 0 {vdd} {tm1} {vdd} {tm1+tedge} 0 {tm2} 0 {tm2+tedge} {vdd} {tm3} {vdd} {tm3+tedge} 0
+ {tm4} 0 {tm4+tedge} {vdd} {tm5} {vdd} {tm5+tedge} 0 {tm6} 0 {tm6+tedge} {vdd}
+ {tm7} {vdd} {tm7+tedge} 0 {tm8} 0 {tm8+tedge} {vdd} {tm9} {vdd} {tm9+tedge} 0
+ {tm10} 0 {tm10+tedge} {vdd} {tm11} {vdd} {tm11+tedge} 0 {tm12} 0 {tm12+tedge} {vdd})
Xld_m4    vdd_logic 0 m4s m4 logic_driver

* divider, loaded by the retimer's input and its wire
Xdiv    vdd_div 0 clk rst m0 m1 m2 m3 m4 out divider
Cload   out     0       1f
Cw_out  out     0       {2f*wscale}

* A 4 ps step keeps the run near a minute. Steps of 6 ps and more abort at the
* clock node, and against 2 ps the high fractions move by under 0.02 %.
.options method=trap rshunt=1e9
.tran 4p {tstop} 0 4p

.control
run
let half = v(vdd)[0]/2

* clock period at the divider's pin
meas tran tc1 when v(clk)=$&half rise=2
meas tran tc2 when v(clk)=$&half rise=102
let tper = (tc2-tc1)/100
let f_ghz = 1e-9/tper
echo "clk_ghz = $&f_ghz"

* out edges, each measure checked since a failed one keeps its old value
let nout = 13
let tr = vector(nout)
let tf = vector(nout)
let missing = 0
let k = 0
while k < nout
  let kk = k+1
  let tx = -1
  meas tran tx when v(out)=$&half rise=$&kk
  if tx < 0
    let missing = missing+1
  end
  let tr[k] = tx
  if kk < nout
    let ty = -1
    meas tran ty when v(out)=$&half fall=$&kk
    if ty < tx
      let missing = missing+1
    end
    let tf[k] = ty
  end
  let k = k+1
end
echo "missing_edges = $&missing"

* counted periods and high fraction of every cycle
compose expect values 10 21 11 20 12 19 13 18 14 17 15 16
let errors = missing
let high_min = 100
let high_max = 0
let k = 0
while k < 12
  let count = floor((tr[k+1]-tr[k])/tper+0.5)
  let high_pct = 100*(tf[k]-tr[k])/(tr[k+1]-tr[k])
  if count <> expect[k]
    let errors = errors+1
  end
  if high_pct < high_min
    let high_min = high_pct
  end
  if high_pct > high_max
    let high_max = high_pct
  end
  let modulus = expect[k]
  echo "cycle $&k: modulus $&modulus counted $&count high_pct $&high_pct"
  let k = k+1
end
echo "count_errors = $&errors"
echo "high_min_pct = $&high_min"
echo "high_max_pct = $&high_max"

* clk-to-out delay of every rising edge
let delay_min = 1
let delay_max = 0
let k = 0
while k < nout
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

let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
.endc
.end
