buffer idle: stability with a quiet input, and input capacitance
* ------------------------------------------------------------
* buffer_idle.sp: quiet-input stability and input capacitance
* ------------------------------------------------------------
.include header.sp
.include cells.sp

* quiet node with a 10 mV step
* With the ring stopped the restorer rests at its trip point at full gain; a
* kick on the quiet input must die away rather than start an oscillation.
Vsupply vdd     0       {vdd}
Vquiet  source  0       dc 0.2 ac 1 pwl(0 0.2 100p 0.2 120p 0.21)
Rsource source  node    100
Cw_node node    0       {0.15f*wscale}
Xclock  vdd 0 node clock  0 clock_buffer
Xoutput vdd 0 node output 0 vdd output_buffer
Cclock  clock   0       5f
Coutput output  0       20f

* Without rshunt the operating point of the self-biased restorers returns NaN
* at the first iteration in some decks; 1 Gohm moves the bias node about 1 mV.
.options method=trap rshunt=1e9
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xoutput.latch)={vdd} v(xoutput.latchb)=0 v(xoutput.g)={vdd} v(xoutput.early)=0 v(xoutput.lp)={vdd}
.tran 0.5p 8n 0 1p

.control
run
let reached = 1e9*time[length(time)-1]
echo "reached_ns = $&reached"

* swing once the kick has died away
* The kick may flip a quiet output, and the bias loop flips it back within
* about 3 ns; an oscillation would still swing rail to rail at the end.
foreach buffer clock output
  meas tran top    max v($buffer) from=6n to=8n
  meas tran bottom min v($buffer) from=6n to=8n
  let swing = 1000*(top-bottom)
  echo "{$buffer}_idle_swing_mv = $&swing"
end

* supply power with the input quiet, both buffers
meas tran idle_current avg i(vsupply) from=6n to=8n
let idle_power = -1e6*idle_current*v(vdd)[0]
echo "idle_power_uw = $&idle_power"

* input capacitance at 4.8 GHz, both buffers on the node
ac lin 1 4.8e9 4.8e9
let input_ff = -1e15*imag(i(vquiet))/(2*pi*4.8e9)
echo "node_input_ff = $&input_ff"
.endc
.end
