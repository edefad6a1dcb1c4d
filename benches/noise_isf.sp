ring sensitivity to charge kicks on one node
* ------------------------------------------------------------
* noise_isf.sp: charge kicks on p0 of the running ring
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param band   = 5
.param fine   = 240
.param step   = 1.25p
.param stop   = 8.2969n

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
Vdd_buf   vdd_buf  0 {vdd}
Ven_bias  en_bias  0 {vdd}
Ven       en_src   0 pwl(0 0 20p 0 35p {vdd})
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
* oscillator, wired and loaded as in the core
* ------------------------------------------------------------
Xbias vdd_bias 0 en_bias nbias pbias bias
Xdac  vdd_dac 0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+     b0 b1 b2 b3 b4 b5 rail fine_dac
Xring vdd_ring 0 en pbias band0 band1 band2 band3 rail p0 p1 p2 p3 p4 p5 p6 p7 ring

Xcb0 vdd_buf 0 p0 c0   0 clock_buffer
Xcb1 vdd_buf 0 p1 c45  0 clock_buffer
Xcb2 vdd_buf 0 p2 c90  0 clock_buffer
Xcb3 vdd_buf 0 p3 c135 0 clock_buffer
Xcb4 vdd_buf 0 p4 c180 0 clock_buffer
Xcb5 vdd_buf 0 p5 c225 0 clock_buffer
Xcb6 vdd_buf 0 p6 c270 0 clock_buffer
Xcb7 vdd_buf 0 p7 c315 0 clock_buffer
Xob0 vdd_buf 0 p0 o0 0 vdd_buf output_buffer
Xob1 vdd_buf 0 p1 0 output_buffer_dummy
Xob2 vdd_buf 0 p2 o2 0 vdd_buf output_buffer
Xob3 vdd_buf 0 p3 0 output_buffer_dummy
Xob4 vdd_buf 0 p4 o4 0 vdd_buf output_buffer
Xob5 vdd_buf 0 p5 0 output_buffer_dummy
Xob6 vdd_buf 0 p6 o6 0 vdd_buf output_buffer
Xob7 vdd_buf 0 p7 0 output_buffer_dummy

* clock phases loaded like the divider and retimer clock pins
Cc0   c0   0 {2f + 4f*wscale}
Cc45  c45  0 {1f + 2f*wscale}
Cc90  c90  0 {1f + 2f*wscale}
Cc135 c135 0 {1f + 2f*wscale}
Cc180 c180 0 {1f + 2f*wscale}
Cc225 c225 0 {1f + 2f*wscale}
Cc270 c270 0 {1f + 2f*wscale}
Cc315 c315 0 {1f + 2f*wscale}
Co0 o0 0 20f
Co2 o2 0 20f
Co4 o4 0 20f
Co6 o6 0 20f

* wire loads
Cw_nbias nbias 0 {4f*wscale}
Cw_pbias pbias 0 {4f*wscale}
Cw_rail  rail  0 {1f*wscale}
Cw_p0 p0 0 {1f*wscale}
Cw_p1 p1 0 {1f*wscale}
Cw_p2 p2 0 {1f*wscale}
Cw_p3 p3 0 {1f*wscale}
Cw_p4 p4 0 {1f*wscale}
Cw_p5 p5 0 {1f*wscale}
Cw_p6 p6 0 {1f*wscale}
Cw_p7 p7 0 {1f*wscale}

.nodeset v(xcb0.bias)={vdd/2} v(xcb0.restore)={vdd/2} v(xob0.bias)={vdd/2} v(xob0.restore)={vdd/2}
.nodeset v(xcb1.bias)={vdd/2} v(xcb1.restore)={vdd/2} v(xob1.bias)={vdd/2} v(xob1.restore)={vdd/2}
.nodeset v(xcb2.bias)={vdd/2} v(xcb2.restore)={vdd/2} v(xob2.bias)={vdd/2} v(xob2.restore)={vdd/2}
.nodeset v(xcb3.bias)={vdd/2} v(xcb3.restore)={vdd/2} v(xob3.bias)={vdd/2} v(xob3.restore)={vdd/2}
.nodeset v(xcb4.bias)={vdd/2} v(xcb4.restore)={vdd/2} v(xob4.bias)={vdd/2} v(xob4.restore)={vdd/2}
.nodeset v(xcb5.bias)={vdd/2} v(xcb5.restore)={vdd/2} v(xob5.bias)={vdd/2} v(xob5.restore)={vdd/2}
.nodeset v(xcb6.bias)={vdd/2} v(xcb6.restore)={vdd/2} v(xob6.bias)={vdd/2} v(xob6.restore)={vdd/2}
.nodeset v(xcb7.bias)={vdd/2} v(xcb7.restore)={vdd/2} v(xob7.bias)={vdd/2} v(xob7.restore)={vdd/2}

* ------------------------------------------------------------
* charge kicks
* ------------------------------------------------------------
* Triangles of 2 ps base. Sixteen plain ones come every 1.3125 periods, so
* that they fall on every sixteenth of the cycle once. The last two carry twice
* the charge at the phases of the two before them, to show that the response is
* linear.
Ikick 0 p0 pwl(0 0 1999.000p 0 2000.000p 0.001 2001.000p 0
+ 2327.125p 0 2328.125p 0.001 2329.125p 0 2655.250p 0 2656.250p 0.001 2657.250p 0
+ 2983.375p 0 2984.375p 0.001 2985.375p 0 3311.500p 0 3312.500p 0.001 3313.500p 0
+ 3639.625p 0 3640.625p 0.001 3641.625p 0 3967.750p 0 3968.750p 0.001 3969.750p 0
+ 4295.875p 0 4296.875p 0.001 4297.875p 0 4624.000p 0 4625.000p 0.001 4626.000p 0
+ 4952.125p 0 4953.125p 0.001 4954.125p 0 5280.250p 0 5281.250p 0.001 5282.250p 0
+ 5608.375p 0 5609.375p 0.001 5610.375p 0 5936.500p 0 5937.500p 0.001 5938.500p 0
+ 6264.625p 0 6265.625p 0.001 6266.625p 0 6592.750p 0 6593.750p 0.001 6594.750p 0
+ 6920.875p 0 6921.875p 0.001 6922.875p 0 7342.750p 0 7343.750p 0.002 7344.750p 0
+ 7670.875p 0 7671.875p 0.002 7672.875p 0)

* ------------------------------------------------------------
* run
* ------------------------------------------------------------
.options method=trap rshunt=1e9
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xob0.latch)={vdd} v(xob0.latchb)=0 v(xob0.g)={vdd} v(xob0.early)=0 v(xob0.lp)={vdd}
.ic v(xob2.latch)={vdd} v(xob2.latchb)=0 v(xob2.g)={vdd} v(xob2.early)=0 v(xob2.lp)={vdd}
.ic v(xob4.latch)={vdd} v(xob4.latchb)=0 v(xob4.g)={vdd} v(xob4.early)=0 v(xob4.lp)={vdd}
.ic v(xob6.latch)={vdd} v(xob6.latchb)=0 v(xob6.g)={vdd} v(xob6.early)=0 v(xob6.lp)={vdd}
.tran {step} {stop} 0 {step}
.control
set wr_singlescale
set wr_vecnames
run
let reached_ns = time[length(time)-1]*1e9
echo "reached_ns = $&reached_ns"
wrdata waves.txt v(p0) v(p1) v(p2) v(p3) v(p4) v(p5) v(p6) v(p7) v(rail)
.endc
.end
