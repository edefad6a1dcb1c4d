buffer duty: clock and output buffer on one ring-like node
* ------------------------------------------------------------
* buffer_duty.sp: duty and delay over rate, swing and edges
* ------------------------------------------------------------
.include header.sp
.include cells.sp

* ring-like node
* The waveform starts halfway up a rising edge, at its own average, so the
* restorers' operating point is already the running one. Skew is rise over fall.
.subckt buffer_duty_node vdd vddc vddo node clock output period=208.33p swing=0.53 skew=1.5
.param trise   = {period/2*skew/(1+skew)}
.param tfall   = {period/2/(1+skew)}
.param plateau = {period/2-(trise+tfall)/2}
Vring   source  vss pwl(0 {swing/2} {trise/2} {swing} {trise/2+plateau} {swing} {trise/2+plateau+tfall} 0 {trise/2+2*plateau+tfall} 0 {period} {swing/2}) r=0
Rsource source  node 100
Cw_node node    vss {0.15f*wscale}
Xclock  vddc vss node clock  vss clock_buffer
Xoutput vddo vss node output vss vddo output_buffer
Cclock  clock   vss 5f
Coutput output  vss 20f
Vground vss     0   0
.ends buffer_duty_node

* supplies
Vsupply vdd     0   {vdd}
Vclock  vddc    0   {vdd}
Voutput vddo    0   {vdd}

* cases
X2g8.032.slowrise vdd vdd  vdd  n1 c1 o1 buffer_duty_node period=357.14p swing=0.32 skew=1.5
X2g8.032.slowfall vdd vdd  vdd  n2 c2 o2 buffer_duty_node period=357.14p swing=0.32 skew=0.6667
X2g8.053.slowrise vdd vdd  vdd  n3 c3 o3 buffer_duty_node period=357.14p swing=0.53 skew=1.5
X2g8.053.slowfall vdd vdd  vdd  n4 c4 o4 buffer_duty_node period=357.14p swing=0.53 skew=0.6667
X4g8.032.slowrise vdd vdd  vdd  n5 c5 o5 buffer_duty_node period=208.33p swing=0.32 skew=1.5
X4g8.032.slowfall vdd vdd  vdd  n6 c6 o6 buffer_duty_node period=208.33p swing=0.32 skew=0.6667
X4g8.053.slowrise vdd vddc vddo n7 c7 o7 buffer_duty_node period=208.33p swing=0.53 skew=1.5
X4g8.053.slowfall vdd vdd  vdd  n8 c8 o8 buffer_duty_node period=208.33p swing=0.53 skew=0.6667

* Without rshunt the operating point of the self-biased restorers returns NaN
* at the first iteration in some decks; 1 Gohm moves the bias node about 1 mV.
.options method=trap rshunt=1e9
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xoutput.latch)={vdd} v(xoutput.latchb)=0 v(xoutput.g)={vdd} v(xoutput.early)=0 v(xoutput.lp)={vdd}
.tran 0.5p 12n 0 1p

.control
run
let reached = 1e9*time[length(time)-1]
echo "reached_ns = $&reached"
let vout     = v(vdd)[0]/2
let settle   = 9n
let duty_min = 100
let duty_max = 0
let delay_max = 0

let index = 1
foreach case 2g8.032.slowrise 2g8.032.slowfall 2g8.053.slowrise 2g8.053.slowfall 4g8.032.slowrise 4g8.032.slowfall 4g8.053.slowrise 4g8.053.slowfall
  let vin = v(x{$case}.source)[0]
  foreach buffer c o
    if $buffer eq c
      set name = clock
    else
      set name = output
    end
    set node = {$buffer}$&index

    * duty over two cycles
    meas tran rise1 when v($node)=$&vout rise=1 td=$&settle
    meas tran fall1 when v($node)=$&vout fall=1 td=$&rise1
    meas tran rise2 when v($node)=$&vout rise=1 td=$&fall1
    meas tran fall2 when v($node)=$&vout fall=1 td=$&rise2
    meas tran rise3 when v($node)=$&vout rise=1 td=$&fall2
    let duty = 100*((fall1-rise1)+(fall2-rise2))/(rise3-rise1)

    * delay, mean of both edges
    meas tran in_rise when v(n$&index)=$&vin rise=1 td=$&settle
    meas tran in_fall when v(n$&index)=$&vin fall=1 td=$&in_rise
    meas tran out_rise when v($node)=$&vout cross=1 td=$&in_rise
    meas tran out_fall when v($node)=$&vout cross=1 td=$&in_fall
    let delay = 0.5e12*((out_rise-in_rise)+(out_fall-in_fall))

    echo "{$name}.{$case}.duty_pct = $&duty"
    echo "{$name}.{$case}.delay_ps = $&delay"
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    if delay > delay_max
      let delay_max = delay
    end
  end
  let index = index + 1
end

* edges, 10 to 90 %, 4.8 GHz and 0.53 V swing
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]
foreach buffer c7 o7
  meas tran rise_start when v($buffer)=$&low  rise=1 td=$&settle
  meas tran rise_end   when v($buffer)=$&high rise=1 td=$&rise_start
  meas tran fall_start when v($buffer)=$&high fall=1 td=$&settle
  meas tran fall_end   when v($buffer)=$&low  fall=1 td=$&fall_start
  let rise_ps = 1e12*(rise_end-rise_start)
  let fall_ps = 1e12*(fall_end-fall_start)
  echo "{$buffer}.rise_ps = $&rise_ps"
  echo "{$buffer}.fall_ps = $&fall_ps"
end

* power, 4.8 GHz and 0.53 V swing
meas tran clock_current  avg i(vclock)  from=$&settle to=12n
meas tran output_current avg i(voutput) from=$&settle to=12n
let clock_power  = -1e6*clock_current*v(vdd)[0]
let output_power = -1e6*output_current*v(vdd)[0]
echo "clock_power_uw = $&clock_power"
echo "output_power_uw = $&output_power"

echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "delay_max_ps = $&delay_max"
.endc
.end
