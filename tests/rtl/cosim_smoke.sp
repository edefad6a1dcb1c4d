Hogback Quad Clock logic co-simulation smoke test
* ------------------------------------------------------------
* cosim_smoke.sp: d_cosim port order and bit mapping
* ------------------------------------------------------------
.include header.sp
.options method=trap

* ------------------------------------------------------------
* stimulus through 200 ohm
* ------------------------------------------------------------
* CK_DIV rises at 2 ns and every 4 ns; d moves on its falling edge
Vck     ck_source  0  PULSE(0 {vdd} 2n 15p 15p 1.985n 4n)
Rck     ck_source  ck_div  200
Cck     ck_div     0       2f
Vd      d_source   0  PWL(0 {vdd} 4n {vdd} 4.015n 0 8n 0 8.015n {vdd} 16n {vdd} 16.015n 0)
Rd      d_source   d       200
Cd      d          0       2f
Vrst    rst_source 0  PWL(0 {vdd} 1n {vdd} 1.015n 0)
Rrst    rst_source rst     200
Crst    rst        0       2f

* ------------------------------------------------------------
* logic
* ------------------------------------------------------------
Ain     [ck_div d rst] [ck_div_d d_d rst_d] bridge_in
.model  bridge_in adc_bridge(in_low=0.34 in_high=0.36 rise_delay=15p fall_delay=15p)

Alogic  [ck_div_d d_d rst_d]
+ [ m4_d m3_d m2_d m1_d m0_d q1_d q0_d w3_d w2_d w1_d w0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d
+ t3_d t2_d t1_d t0_d b5_d b4_d b3_d b2_d b1_d b0_d ] quadclock_logic_model
.model  quadclock_logic_model d_cosim simulation="./quadclock_cosim.so" delay=50p

Aout
+ [ m4_d m3_d m2_d m1_d m0_d q1_d q0_d w3_d w2_d w1_d w0_d
+ t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d
+ t2_d t1_d t0_d b5_d b4_d b3_d b2_d b1_d b0_d ]
+ [ m4 m3 m2 m1 m0 q1 q0 w3 w2 w1 w0
+ t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3
+ t2 t1 t0 b5 b4 b3 b2 b1 b0 ] bridge_out
.model  bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

* one gate of load on each output
Cl_m4   m4   0  1f
Cl_m3   m3   0  1f
Cl_m2   m2   0  1f
Cl_m1   m1   0  1f
Cl_m0   m0   0  1f
Cl_q1   q1   0  1f
Cl_q0   q0   0  1f
Cl_w3   w3   0  1f
Cl_w2   w2   0  1f
Cl_w1   w1   0  1f
Cl_w0   w0   0  1f
Cl_t14  t14  0  1f
Cl_t13  t13  0  1f
Cl_t12  t12  0  1f
Cl_t11  t11  0  1f
Cl_t10  t10  0  1f
Cl_t9   t9   0  1f
Cl_t8   t8   0  1f
Cl_t7   t7   0  1f
Cl_t6   t6   0  1f
Cl_t5   t5   0  1f
Cl_t4   t4   0  1f
Cl_t3   t3   0  1f
Cl_t2   t2   0  1f
Cl_t1   t1   0  1f
Cl_t0   t0   0  1f
Cl_b5   b5   0  1f
Cl_b4   b4   0  1f
Cl_b3   b3   0  1f
Cl_b2   b2   0  1f
Cl_b1   b1   0  1f
Cl_b0   b0   0  1f

* ------------------------------------------------------------
* samples
* ------------------------------------------------------------
* The word is read in 16-bit halves so echo prints it exactly. Samples
* fall at 1.5 ns (reset) and 2 ns after each CK_DIV edge.
.control
tran 2p 25n 0 2p
linearize
let reached = time[length(time) - 1] * 1e9
echo "reached_ns = $&reached"
let grid = time[1] - time[0]
let word_high = (v(m4) gt 0.35) * 32768 + (v(m3) gt 0.35) * 16384 + (v(m2) gt 0.35) * 8192 + (v(m1) gt 0.35) * 4096
let word_high = word_high + (v(m0) gt 0.35) * 2048 + (v(q1) gt 0.35) * 1024 + (v(q0) gt 0.35) * 512 + (v(w3) gt 0.35) * 256
let word_high = word_high + (v(w2) gt 0.35) * 128 + (v(w1) gt 0.35) * 64 + (v(w0) gt 0.35) * 32 + (v(t14) gt 0.35) * 16
let word_high = word_high + (v(t13) gt 0.35) * 8 + (v(t12) gt 0.35) * 4 + (v(t11) gt 0.35) * 2 + (v(t10) gt 0.35) * 1
let word_low = (v(t9) gt 0.35) * 32768 + (v(t8) gt 0.35) * 16384 + (v(t7) gt 0.35) * 8192 + (v(t6) gt 0.35) * 4096
let word_low = word_low + (v(t5) gt 0.35) * 2048 + (v(t4) gt 0.35) * 1024 + (v(t3) gt 0.35) * 512 + (v(t2) gt 0.35) * 256
let word_low = word_low + (v(t1) gt 0.35) * 128 + (v(t0) gt 0.35) * 64 + (v(b5) gt 0.35) * 32 + (v(b4) gt 0.35) * 16
let word_low = word_low + (v(b3) gt 0.35) * 8 + (v(b2) gt 0.35) * 4 + (v(b1) gt 0.35) * 2 + (v(b0) gt 0.35) * 1
let at_0 = floor(1.5e-9 / grid + 0.5)
let high_0 = word_high[at_0]
let low_0 = word_low[at_0]
echo "word_high_0 = $&high_0"
echo "word_low_0 = $&low_0"
let at_1 = floor(4e-9 / grid + 0.5)
let high_1 = word_high[at_1]
let low_1 = word_low[at_1]
echo "word_high_1 = $&high_1"
echo "word_low_1 = $&low_1"
let at_2 = floor(8e-9 / grid + 0.5)
let high_2 = word_high[at_2]
let low_2 = word_low[at_2]
echo "word_high_2 = $&high_2"
echo "word_low_2 = $&low_2"
let at_3 = floor(12e-9 / grid + 0.5)
let high_3 = word_high[at_3]
let low_3 = word_low[at_3]
echo "word_high_3 = $&high_3"
echo "word_low_3 = $&low_3"
let at_4 = floor(16e-9 / grid + 0.5)
let high_4 = word_high[at_4]
let low_4 = word_low[at_4]
echo "word_high_4 = $&high_4"
echo "word_low_4 = $&low_4"
let at_5 = floor(20e-9 / grid + 0.5)
let high_5 = word_high[at_5]
let low_5 = word_low[at_5]
echo "word_high_5 = $&high_5"
echo "word_low_5 = $&low_5"
let at_6 = floor(24e-9 / grid + 0.5)
let high_6 = word_high[at_6]
let low_6 = word_low[at_6]
echo "word_high_6 = $&high_6"
echo "word_low_6 = $&low_6"
.endc

.end
