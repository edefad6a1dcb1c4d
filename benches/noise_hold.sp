operating points and device noise of the ring held in one state
* ------------------------------------------------------------
* noise_hold.sp: ring nodes and rail held, then .noise
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param band   = 5
.param fine   = 240
.param rail_v = 0.338
.param p0_v   = 0.010
.param p1_v   = 0.112
.param p2_v   = 0.270
.param p3_v   = 0.335
.param p4_v   = 0.328
.param p5_v   = 0.226
.param p6_v   = 0.068
.param p7_v   = 0.003

* ------------------------------------------------------------
* code bits
* ------------------------------------------------------------
.param therm   = {floor(fine/64)}
.param low     = {fine - 64*therm}
.param band0_v = {vdd*(floor(band/1) - 2*floor(band/2))}
.param band1_v = {vdd*(floor(band/2) - 2*floor(band/4))}
.param band2_v = {vdd*(floor(band/4) - 2*floor(band/8))}
.param band3_v = {vdd*(floor(band/8) - 2*floor(band/16))}
.param b0_v    = {vdd*(floor(low/1) - 2*floor(low/2))}
.param b1_v    = {vdd*(floor(low/2) - 2*floor(low/4))}
.param b2_v    = {vdd*(floor(low/4) - 2*floor(low/8))}
.param b3_v    = {vdd*(floor(low/8) - 2*floor(low/16))}
.param b4_v    = {vdd*(floor(low/16) - 2*floor(low/32))}
.param b5_v    = {vdd*(floor(low/32) - 2*floor(low/64))}
.param t0_v    = {vdd*min(max(therm-0, 0), 1)}
.param t1_v    = {vdd*min(max(therm-1, 0), 1)}
.param t2_v    = {vdd*min(max(therm-2, 0), 1)}
.param t3_v    = {vdd*min(max(therm-3, 0), 1)}
.param t4_v    = {vdd*min(max(therm-4, 0), 1)}
.param t5_v    = {vdd*min(max(therm-5, 0), 1)}
.param t6_v    = {vdd*min(max(therm-6, 0), 1)}
.param t7_v    = {vdd*min(max(therm-7, 0), 1)}
.param t8_v    = {vdd*min(max(therm-8, 0), 1)}
.param t9_v    = {vdd*min(max(therm-9, 0), 1)}
.param t10_v   = {vdd*min(max(therm-10, 0), 1)}
.param t11_v   = {vdd*min(max(therm-11, 0), 1)}
.param t12_v   = {vdd*min(max(therm-12, 0), 1)}
.param t13_v   = {vdd*min(max(therm-13, 0), 1)}
.param t14_v   = {vdd*min(max(therm-14, 0), 1)}

* ------------------------------------------------------------
* supplies, enables and codes
* ------------------------------------------------------------
Vdd_bias  vdd_bias 0 {vdd}
Vdd_ring  vdd_ring 0 {vdd}
Vdd_dac   vdd_dac  0 {vdd}
Ven_bias  en_bias  0 {vdd}
Ven       en_src   0 {vdd}
Ren       en_src   en 200
Vband0    band0_src 0 {band0_v}
Rband0    band0_src band0 200
Vband1    band1_src 0 {band1_v}
Rband1    band1_src band1 200
Vband2    band2_src 0 {band2_v}
Rband2    band2_src band2 200
Vband3    band3_src 0 {band3_v}
Rband3    band3_src band3 200
Vt0       t0 0 {t0_v}
Vt1       t1 0 {t1_v}
Vt2       t2 0 {t2_v}
Vt3       t3 0 {t3_v}
Vt4       t4 0 {t4_v}
Vt5       t5 0 {t5_v}
Vt6       t6 0 {t6_v}
Vt7       t7 0 {t7_v}
Vt8       t8 0 {t8_v}
Vt9       t9 0 {t9_v}
Vt10      t10 0 {t10_v}
Vt11      t11 0 {t11_v}
Vt12      t12 0 {t12_v}
Vt13      t13 0 {t13_v}
Vt14      t14 0 {t14_v}
Vb0       b0 0 {b0_v}
Vb1       b1 0 {b1_v}
Vb2       b2 0 {b2_v}
Vb3       b3 0 {b3_v}
Vb4       b4 0 {b4_v}
Vb5       b5 0 {b5_v}

* ------------------------------------------------------------
* bias, DAC and ring, every ring node and the rail held
* ------------------------------------------------------------
Xbias vdd_bias 0 en_bias nbias pbias bias
Xdac  vdd_dac 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+     b0 b1 b2 b3 b4 b5 rail fine_dac
Xring vdd_ring ring_vss en pbias band0 band1 band2 band3 rail p0 p1 p2 p3 p4 p5 p6 p7 ring

Cw_nbias nbias 0 {4f*wscale}
Cw_pbias pbias 0 {4f*wscale}

Vring_vss  ring_vss 0 0
Vhold_rail rail 0 {rail_v}
Vhold_p0   p0 0 {p0_v}
Vhold_p1   p1 0 {p1_v}
Vhold_p2   p2 0 {p2_v}
Vhold_p3   p3 0 {p3_v}
Vhold_p4   p4 0 {p4_v}
Vhold_p5   p5 0 {p5_v}
Vhold_p6   p6 0 {p6_v}
Vhold_p7   p7 0 {p7_v}

* The holding sources carry each device's short-circuit noise current; these
* noiseless sensors turn the currents into the voltages that .noise reports.
Hrail rail_sense 0 Vhold_rail 1
Hvss  vss_sense  0 Vring_vss  1
Vnoise_in noise_in 0 dc 0 ac 1
Rnoise_in noise_in 0 1k

* ------------------------------------------------------------
* run
* ------------------------------------------------------------
* KLU breaks .noise, so this deck uses the sparse solver.
.options sparse
.control
set wr_singlescale
set wr_vecnames
op
let rail_current = i(vhold_rail)
echo "rail_current = $&rail_current"
noise v(rail_sense) vnoise_in dec 4 1k 1g 1
setplot noise1
wrdata rail_noise.txt onoise_spectrum
.endc
.end
