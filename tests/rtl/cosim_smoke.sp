Hogback Quad Clock logic co-simulation smoke test
* ------------------------------------------------------------
* cosim_smoke.sp: d_cosim port order, bit mapping and the host
* ------------------------------------------------------------
.include header.sp
.options method=trap

* ------------------------------------------------------------
* stimulus through 200 ohm
* ------------------------------------------------------------
* CK_REF rises every 4 ns from 0, CK_DIV 1 ns later; d moves on the
* falling edge of CK_REF
Vref    ref_source 0  PULSE(0 {vdd} 0 15p 15p 1.985n 4n)
Rref    ref_source ck_ref  200
Cref    ck_ref     0       2f
Vck     ck_source  0  PULSE(0 {vdd} 1n 15p 15p 1.985n 4n)
Rck     ck_source  ck_div  200
Cck     ck_div     0       2f
Vd      d_source   0  PWL(@D_POINTS@)
Rd      d_source   d       200
Cd      d          0       2f
Vrst    rst_source 0  PWL(0 {vdd} 10n {vdd} 10.015n 0)
Rrst    rst_source rst     200
Crst    rst        0       2f

* ------------------------------------------------------------
* logic and host, one library
* ------------------------------------------------------------
Ain     [ck_ref ck_div rst d] [ck_ref_d ck_div_d rst_d d_d] bridge_in
.model  bridge_in adc_bridge(in_low=0.34 in_high=0.36 rise_delay=15p fall_delay=15p)

Alogic  [ck_ref_d ck_div_d rst_d d_d] @OUTPUT_VECTORS@ quadclock_logic_model
.model  quadclock_logic_model d_cosim simulation="./quadclock_cosim.so" delay=50p

Aout    [@DIGITAL_OUTPUTS@] [@ANALOG_OUTPUTS@] bridge_out
.model  bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

* one gate of load on each output
@LOADS@

* ------------------------------------------------------------
* samples
* ------------------------------------------------------------
* Each word is read in 16-bit pieces so echo prints it exactly, 2.5 ns
* after each CK_DIV edge.
.control
tran 2p @STOP_NS@n 0 2p
linearize
let reached = time[length(time) - 1] * 1e9
echo "reached_ns = $&reached"
let grid = time[1] - time[0]
@SAMPLES@
.endc

.end
