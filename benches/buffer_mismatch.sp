buffer mismatch: delay spread over 20 seeds at 4.8 GHz
* ------------------------------------------------------------
* buffer_mismatch.sp: quadrature error from buffer mismatch
* ------------------------------------------------------------
.include header.sp
.include cells.sp

* quadrature nodes
* Each node carries one clock buffer and one output buffer, as on the ring.
* Sources are exact quarter periods apart, so every spacing error is the buffers'.
.param period = 208.33p
.param swing  = 0.32
.param skew   = 1.5
.param trise  = {period/2*skew/(1+skew)}
.param tfall  = {period/2/(1+skew)}
.param plateau = {period/2-(trise+tfall)/2}

.subckt buffer_mismatch_node vdd node clock output delay=0
Vring   source  vss pwl(0 {swing/2} {trise/2} {swing} {trise/2+plateau} {swing} {trise/2+plateau+tfall} 0 {trise/2+2*plateau+tfall} 0 {period} {swing/2}) r=0 td={delay}
Rsource source  node 100
Cw_node node    vss {0.15f*wscale}
Xclock  vdd vss node clock  vss clock_buffer
Xoutput vdd vss node output vss vdd output_buffer
Cclock  clock   vss 5f
Coutput output  vss 20f
Vground vss     0   0
.ends buffer_mismatch_node

Vsupply vdd     0   {vdd}
Vsigma  sigma   0   {sigma_vt1}
Xq0     vdd n0 c0 o0 buffer_mismatch_node delay=0
Xq1     vdd n1 c1 o1 buffer_mismatch_node delay={period/4}
Xq2     vdd n2 c2 o2 buffer_mismatch_node delay={period/2}
Xq3     vdd n3 c3 o3 buffer_mismatch_node delay={3*period/4}

* Without rshunt the operating point of the self-biased restorers returns NaN
* at the first iteration in some decks; 1 Gohm moves the bias node about 1 mV.
.options method=trap rshunt=1e9
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xoutput.latch)={vdd} v(xoutput.latchb)=0 v(xoutput.g)={vdd} v(xoutput.early)=0 v(xoutput.lp)={vdd}
.tran 0.5p 6n 0 1p

.control
* Running results live in the const plot, which every run's plot can read;
* elements are written there by name since each run opens a plot of its own.
setplot const
compose clock_fins  values 3 4 2 2 3 3 12 15
compose output_fins values 3 4 6 7 20 23 72 82
let clock_delays  = vector(80)
let output_delays = vector(80)
let clock_worst   = 0
let output_worst  = 0
let period        = 208.33p
let settle        = 4.5n
let runs          = 0
let k             = 0
let sigma_vt1     = 0
let vout          = 0
op
let const.sigma_vt1[0] = v(sigma)
let const.vout[0]      = v(vdd)/2
destroy $curplot

foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  setseed $seed

  * mismatch on every device
  foreach q 0 1 2 3
    let const.k[0] = 0
    foreach device nn1 np1 nn2 np2 nn3 np3 nn4 np4
      let shift = sgauss(0)*sigma_vt1/sqrt(clock_fins[k])
      alter @n.xq{$q}.xclock.{$device}[delvtrand] = $&shift
      let const.k[0] = k + 1
    end
    let const.k[0] = 0
    foreach device nn1 np1 nn2 np2 nn3 np3 nn4 np4
      let shift = sgauss(0)*sigma_vt1/sqrt(output_fins[k])
      alter @n.xq{$q}.xoutput.{$device}[delvtrand] = $&shift
      let const.k[0] = k + 1
    end
  end

  tran 0.5p 6n 0 1p
  let reached = 1e9*time[length(time)-1]
  echo "reached_ns = $&reached"
  let const.runs[0] = runs + 1

  * delay of each buffer, mean of both edges
  foreach buffer c o
    let delays = vector(4)
    foreach q 0 1 2 3
      meas tran in_rise when v(n{$q})=0.16 rise=1 td=$&settle
      meas tran in_fall when v(n{$q})=0.16 fall=1 td=$&in_rise
      meas tran out_rise when v({$buffer}{$q})=$&vout cross=1 td=$&in_rise
      meas tran out_fall when v({$buffer}{$q})=$&vout cross=1 td=$&in_fall
      let delays[{$q}] = 0.5*((out_rise-in_rise)+(out_fall-in_fall))
    end
    let spacing = vector(4)
    let spacing[0] = abs(delays[1]-delays[0])
    let spacing[1] = abs(delays[2]-delays[1])
    let spacing[2] = abs(delays[3]-delays[2])
    let spacing[3] = abs(delays[0]-delays[3])
    let error = 360*vecmax(spacing)/period
    let index = 4*({$seed}-1)
    if $buffer eq c
      let const.clock_delays[index]   = delays[0]
      let const.clock_delays[index+1] = delays[1]
      let const.clock_delays[index+2] = delays[2]
      let const.clock_delays[index+3] = delays[3]
      if error > clock_worst
        let const.clock_worst[0] = error
      end
      echo "clock.seed{$seed}.quad_error_deg = $&error"
    else
      let const.output_delays[index]   = delays[0]
      let const.output_delays[index+1] = delays[1]
      let const.output_delays[index+2] = delays[2]
      let const.output_delays[index+3] = delays[3]
      if error > output_worst
        let const.output_worst[0] = error
      end
      echo "output.seed{$seed}.quad_error_deg = $&error"
    end
  end
  destroy $curplot
end

* spread over all seeds and phases
setplot const
let used          = 4*runs
let clock_used    = clock_delays[0,used-1]
let output_used   = output_delays[0,used-1]
let clock_mean    = 1e12*mean(clock_used)
let output_mean   = 1e12*mean(output_used)
let clock_sigma   = 1e12*sqrt(mean((clock_used-mean(clock_used))^2))
let output_sigma  = 1e12*sqrt(mean((output_used-mean(output_used))^2))
let sigma_mv      = 1000*sigma_vt1
echo "seeds = $&runs"
echo "sigma_vt1_mv = $&sigma_mv"
echo "clock_delay_mean_ps = $&clock_mean"
echo "clock_delay_sigma_ps = $&clock_sigma"
echo "clock_quad_error_deg = $&clock_worst"
echo "output_delay_mean_ps = $&output_mean"
echo "output_delay_sigma_ps = $&output_sigma"
echo "output_quad_error_deg = $&output_worst"
.endc
.end
