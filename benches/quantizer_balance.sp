quantizer_balance: div-minus-ref offset sweep and balance search
* ------------------------------------------------------------
* quantizer_balance.sp: balance point and resolution of the flop
* ------------------------------------------------------------
.include header.sp
.include cells.sp
.options method=trap

* ------------------------------------------------------------
* timing
* ------------------------------------------------------------
* REF cycle n (1 to 21) carries a div edge offset by (n-11)*step + offset:
* step 1 ps for the sweep, then step 0 and one cycle a run for the search.
.param tref   = 4n
.param t0     = 0.5n
.param edge   = 20p
.param offset = 0
.param step   = 1p
.csparam ct0    = {t0}
.csparam ctref  = {tref}
.csparam half   = {vdd/2}
.csparam cvdd   = {vdd}

* ------------------------------------------------------------
* supplies
* ------------------------------------------------------------
Vdd     vdd     0       {vdd}
Vdut    vddq    0       {vdd}

* ------------------------------------------------------------
* reference and divider edges behind 200 ohm, before the receivers
* ------------------------------------------------------------
Vref    sref    0       pulse(0 {vdd} {t0+tref-edge/2} {edge} {edge} {tref/2-edge} {tref})
Rref    sref    ref_pin 200
Vdiv    sdiv    0       pwl(
+ 0 0 {t0+1*tref+(-10)*step+offset-edge/2} 0 {t0+1*tref+(-10)*step+offset+edge/2} {vdd} {t0+1*tref+(-10)*step+offset+tref/2-edge/2} {vdd} {t0+1*tref+(-10)*step+offset+tref/2+edge/2} 0
+ {t0+2*tref+(-9)*step+offset-edge/2} 0 {t0+2*tref+(-9)*step+offset+edge/2} {vdd} {t0+2*tref+(-9)*step+offset+tref/2-edge/2} {vdd} {t0+2*tref+(-9)*step+offset+tref/2+edge/2} 0 {t0+3*tref+(-8)*step+offset-edge/2} 0 {t0+3*tref+(-8)*step+offset+edge/2} {vdd} {t0+3*tref+(-8)*step+offset+tref/2-edge/2} {vdd} {t0+3*tref+(-8)*step+offset+tref/2+edge/2} 0
+ {t0+4*tref+(-7)*step+offset-edge/2} 0 {t0+4*tref+(-7)*step+offset+edge/2} {vdd} {t0+4*tref+(-7)*step+offset+tref/2-edge/2} {vdd} {t0+4*tref+(-7)*step+offset+tref/2+edge/2} 0 {t0+5*tref+(-6)*step+offset-edge/2} 0 {t0+5*tref+(-6)*step+offset+edge/2} {vdd} {t0+5*tref+(-6)*step+offset+tref/2-edge/2} {vdd} {t0+5*tref+(-6)*step+offset+tref/2+edge/2} 0
+ {t0+6*tref+(-5)*step+offset-edge/2} 0 {t0+6*tref+(-5)*step+offset+edge/2} {vdd} {t0+6*tref+(-5)*step+offset+tref/2-edge/2} {vdd} {t0+6*tref+(-5)*step+offset+tref/2+edge/2} 0 {t0+7*tref+(-4)*step+offset-edge/2} 0 {t0+7*tref+(-4)*step+offset+edge/2} {vdd} {t0+7*tref+(-4)*step+offset+tref/2-edge/2} {vdd} {t0+7*tref+(-4)*step+offset+tref/2+edge/2} 0
+ {t0+8*tref+(-3)*step+offset-edge/2} 0 {t0+8*tref+(-3)*step+offset+edge/2} {vdd} {t0+8*tref+(-3)*step+offset+tref/2-edge/2} {vdd} {t0+8*tref+(-3)*step+offset+tref/2+edge/2} 0 {t0+9*tref+(-2)*step+offset-edge/2} 0 {t0+9*tref+(-2)*step+offset+edge/2} {vdd} {t0+9*tref+(-2)*step+offset+tref/2-edge/2} {vdd} {t0+9*tref+(-2)*step+offset+tref/2+edge/2} 0
+ {t0+10*tref+(-1)*step+offset-edge/2} 0 {t0+10*tref+(-1)*step+offset+edge/2} {vdd} {t0+10*tref+(-1)*step+offset+tref/2-edge/2} {vdd} {t0+10*tref+(-1)*step+offset+tref/2+edge/2} 0 {t0+11*tref+(0)*step+offset-edge/2} 0 {t0+11*tref+(0)*step+offset+edge/2} {vdd} {t0+11*tref+(0)*step+offset+tref/2-edge/2} {vdd} {t0+11*tref+(0)*step+offset+tref/2+edge/2} 0
+ {t0+12*tref+(1)*step+offset-edge/2} 0 {t0+12*tref+(1)*step+offset+edge/2} {vdd} {t0+12*tref+(1)*step+offset+tref/2-edge/2} {vdd} {t0+12*tref+(1)*step+offset+tref/2+edge/2} 0 {t0+13*tref+(2)*step+offset-edge/2} 0 {t0+13*tref+(2)*step+offset+edge/2} {vdd} {t0+13*tref+(2)*step+offset+tref/2-edge/2} {vdd} {t0+13*tref+(2)*step+offset+tref/2+edge/2} 0
+ {t0+14*tref+(3)*step+offset-edge/2} 0 {t0+14*tref+(3)*step+offset+edge/2} {vdd} {t0+14*tref+(3)*step+offset+tref/2-edge/2} {vdd} {t0+14*tref+(3)*step+offset+tref/2+edge/2} 0 {t0+15*tref+(4)*step+offset-edge/2} 0 {t0+15*tref+(4)*step+offset+edge/2} {vdd} {t0+15*tref+(4)*step+offset+tref/2-edge/2} {vdd} {t0+15*tref+(4)*step+offset+tref/2+edge/2} 0
+ {t0+16*tref+(5)*step+offset-edge/2} 0 {t0+16*tref+(5)*step+offset+edge/2} {vdd} {t0+16*tref+(5)*step+offset+tref/2-edge/2} {vdd} {t0+16*tref+(5)*step+offset+tref/2+edge/2} 0 {t0+17*tref+(6)*step+offset-edge/2} 0 {t0+17*tref+(6)*step+offset+edge/2} {vdd} {t0+17*tref+(6)*step+offset+tref/2-edge/2} {vdd} {t0+17*tref+(6)*step+offset+tref/2+edge/2} 0
+ {t0+18*tref+(7)*step+offset-edge/2} 0 {t0+18*tref+(7)*step+offset+edge/2} {vdd} {t0+18*tref+(7)*step+offset+tref/2-edge/2} {vdd} {t0+18*tref+(7)*step+offset+tref/2+edge/2} 0 {t0+19*tref+(8)*step+offset-edge/2} 0 {t0+19*tref+(8)*step+offset+edge/2} {vdd} {t0+19*tref+(8)*step+offset+tref/2-edge/2} {vdd} {t0+19*tref+(8)*step+offset+tref/2+edge/2} 0
+ {t0+20*tref+(9)*step+offset-edge/2} 0 {t0+20*tref+(9)*step+offset+edge/2} {vdd} {t0+20*tref+(9)*step+offset+tref/2-edge/2} {vdd} {t0+20*tref+(9)*step+offset+tref/2+edge/2} 0 {t0+21*tref+(10)*step+offset-edge/2} 0 {t0+21*tref+(10)*step+offset+edge/2} {vdd} {t0+21*tref+(10)*step+offset+tref/2-edge/2} {vdd} {t0+21*tref+(10)*step+offset+tref/2+edge/2} 0
+ )
Rdiv    sdiv    div_pin 200

* ------------------------------------------------------------
* receiver and a copy of it for div
* ------------------------------------------------------------
* As in the core: the reference reaches the quantizer through the receiver,
* and the copy gives div the edge of the interpolator's output stage.
Xrcv    vddq 0 ref_pin ref_in receiver
Xdrv    vdd  0 div_pin div    receiver
Cw_ref  ref_in  0       {1f*wscale}
Cw_div  div     0       {1f*wscale}

* ------------------------------------------------------------
* quantizer, loaded by the logic
* ------------------------------------------------------------
Xdut    vddq 0 ref_in div d clk_ref quantizer
Cd      d       0       5f
Cck     clk_ref 0       20f

.control
* Every run starts from zero (uic): the operating point does not converge at
* ff, -40 C. REF cycle 0 settles and is not measured.

* sweep of -10 to +10 ps, one REF cycle each
let tstop = ct0 + 22*ctref
tran 0.5p $&tstop 0 1p uic
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
let n = 0
let flips = 0
let last = -1
while n < 21
  let off = n - 10
  let ts = ct0 + (n + 1)*ctref + 0.9*ctref
  meas tran dv find v(d) at=$&ts
  let bit = 0
  if dv gt half
    let bit = 1
  end
  echo "sweep $&off $&bit"
  if off eq -1
    echo "qnt_sweep_d_m1ps = $&bit"
  end
  if off eq 1
    echo "qnt_sweep_d_p1ps = $&bit"
  end
  if last ge 0
    if bit ne last
      let flips = flips + 1
    end
  end
  let last = bit
  let n = n + 1
end
echo "qnt_sweep_flips = $&flips"
let pw = -mean(i(vdut))*cvdd*1e3
echo "qnt_power_mw = $&pw"

* balance search, one REF cycle a run; d is 1 below the balance point
* Loop state is kept in shell variables, since every run opens a new plot.
alterparam step = 0
set lo = -10
set hi = 10
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12
  let mid = ($lo + $hi)/2
  set mid = "$&mid"
  let midp = mid*1e-12
  alterparam offset = $&midp
  reset
  let tstop = ct0 + 1.9*ctref
  tran 0.5p $&tstop 0 1p uic
  let ts = ct0 + 1.85*ctref
  meas tran dv find v(d) at=$&ts
  if dv gt half
    set lo = "$mid"
  else
    set hi = "$mid"
  end
end
let balance = ($lo + $hi)/2
set balance = "$&balance"
echo "qnt_balance_ps = $balance"

* resolution 1 ps either side of the balance point
set resolved = 0
foreach side -1 1
  let offp = ($balance + $side)*1e-12
  alterparam offset = $&offp
  reset
  let tstop = ct0 + 1.9*ctref
  tran 0.5p $&tstop 0 1p uic
  let reached_ns = time[length(time)-1]*1e9
  echo "reached_ns = $&reached_ns"
  let ts = ct0 + 1.85*ctref
  let tr = ct0 + ctref
  meas tran dv find v(d) at=$&ts
  let ok = 0
  if $side lt 0
    meas tran tdec when v(xdut.o1)=half fall=1 td=$&tr
    if dv gt half
      let ok = 1
    end
    let dec_ps = (tdec - tr)*1e12
    echo "qnt_decision_m1ps_ps = $&dec_ps"
    echo "qnt_correct_m1ps = $&ok"
  else
    meas tran tdec when v(xdut.o2)=half fall=1 td=$&tr
    if dv lt half
      let ok = 1
    end
    let dec_ps = (tdec - tr)*1e12
    echo "qnt_decision_p1ps_ps = $&dec_ps"
    echo "qnt_correct_p1ps = $&ok"
  end
  let total = $resolved + ok
  set resolved = "$&total"
end
echo "qnt_resolved_1ps = $resolved"
.endc
.end
