ring tuning at one band and fine code
* ------------------------------------------------------------
* ring_tune.sp: ring frequency, duty and rail at one code
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param band    = 8
.param fine    = 512
.param t_en    = 100p
.param t_meas  = 3.5n
.param t_stop  = 7n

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
* supplies
* ------------------------------------------------------------
Vbias_dd  vdd_bias 0 {vdd}
Vring_dd  vdd_ring 0 {vdd}
Vdac_dd   vdd_dac  0 {vdd}
Vbuf_dd   vdd_buf  0 {vdd}
Vlogic_dd vdd_log  0 {vdd}

* ------------------------------------------------------------
* control inputs with 1 fF of wire each: en behind 200 ohm, codes through logic drivers
* ------------------------------------------------------------
* the bias starts enabled, so the operating point holds its settled gate line
Ven_bias  en_bias  0 {vdd}
Ven       en_src   0 pwl(0 0 {t_en} 0 {t_en+20p} {vdd})
Ren       en_src   en 200
Cen       en       0 1f
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vband0    band0_src    0 {band0_v}
Xld_band0 vdd_logic 0 band0_src band0 logic_driver
Cband0    band0        0 1f
Vband1    band1_src    0 {band1_v}
Xld_band1 vdd_logic 0 band1_src band1 logic_driver
Cband1    band1        0 1f
Vband2    band2_src    0 {band2_v}
Xld_band2 vdd_logic 0 band2_src band2 logic_driver
Cband2    band2        0 1f
Vband3    band3_src    0 {band3_v}
Xld_band3 vdd_logic 0 band3_src band3 logic_driver
Cband3    band3        0 1f
Vt0       t0_src       0 {t0_v}
Xld_t0    vdd_logic 0 t0_src t0 logic_driver
Ct0       t0           0 1f
Vt1       t1_src       0 {t1_v}
Xld_t1    vdd_logic 0 t1_src t1 logic_driver
Ct1       t1           0 1f
Vt2       t2_src       0 {t2_v}
Xld_t2    vdd_logic 0 t2_src t2 logic_driver
Ct2       t2           0 1f
Vt3       t3_src       0 {t3_v}
Xld_t3    vdd_logic 0 t3_src t3 logic_driver
Ct3       t3           0 1f
Vt4       t4_src       0 {t4_v}
Xld_t4    vdd_logic 0 t4_src t4 logic_driver
Ct4       t4           0 1f
Vt5       t5_src       0 {t5_v}
Xld_t5    vdd_logic 0 t5_src t5 logic_driver
Ct5       t5           0 1f
Vt6       t6_src       0 {t6_v}
Xld_t6    vdd_logic 0 t6_src t6 logic_driver
Ct6       t6           0 1f
Vt7       t7_src       0 {t7_v}
Xld_t7    vdd_logic 0 t7_src t7 logic_driver
Ct7       t7           0 1f
Vt8       t8_src       0 {t8_v}
Xld_t8    vdd_logic 0 t8_src t8 logic_driver
Ct8       t8           0 1f
Vt9       t9_src       0 {t9_v}
Xld_t9    vdd_logic 0 t9_src t9 logic_driver
Ct9       t9           0 1f
Vt10      t10_src      0 {t10_v}
Xld_t10   vdd_logic 0 t10_src t10 logic_driver
Ct10      t10          0 1f
Vt11      t11_src      0 {t11_v}
Xld_t11   vdd_logic 0 t11_src t11 logic_driver
Ct11      t11          0 1f
Vt12      t12_src      0 {t12_v}
Xld_t12   vdd_logic 0 t12_src t12 logic_driver
Ct12      t12          0 1f
Vt13      t13_src      0 {t13_v}
Xld_t13   vdd_logic 0 t13_src t13 logic_driver
Ct13      t13          0 1f
Vt14      t14_src      0 {t14_v}
Xld_t14   vdd_logic 0 t14_src t14 logic_driver
Ct14      t14          0 1f
Vb0       b0_src       0 {b0_v}
Xld_b0    vdd_logic 0 b0_src b0 logic_driver
Cb0       b0           0 1f
Vb1       b1_src       0 {b1_v}
Xld_b1    vdd_logic 0 b1_src b1 logic_driver
Cb1       b1           0 1f
Vb2       b2_src       0 {b2_v}
Xld_b2    vdd_logic 0 b2_src b2 logic_driver
Cb2       b2           0 1f
Vb3       b3_src       0 {b3_v}
Xld_b3    vdd_logic 0 b3_src b3 logic_driver
Cb3       b3           0 1f
Vb4       b4_src       0 {b4_v}
Xld_b4    vdd_logic 0 b4_src b4 logic_driver
Cb4       b4           0 1f
Vb5       b5_src       0 {b5_v}
Xld_b5    vdd_logic 0 b5_src b5 logic_driver
Cb5       b5           0 1f

* ------------------------------------------------------------
* tuning core
* ------------------------------------------------------------
Xbias     vdd_bias 0 en_bias nbias pbias bias
Xdac      vdd_dac  0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+         b0 b1 b2 b3 b4 b5 fine fine_dac
Xring     vdd_ring 0 en pbias band0 band1 band2 band3 fine p0 p1 p2 p3 p4 p5 p6 p7 ring
Cw_pbias  pbias    0 {4f*wscale}
Cw_nbias  nbias    0 {4f*wscale}
Cw_fine   fine     0 {1f*wscale}

* ------------------------------------------------------------
* loads: one clock buffer and one output buffer on every node, dummies on the odd ones
* ------------------------------------------------------------
Cw_p0     p0       0 {1f*wscale}
Xcb0      vdd_buf  0 p0 c0 0 clock_buffer
Xob0      vdd_buf  0 p0 o0 0 vdd_buf output_buffer
Cload0    o0       0 20f
Cw_p1     p1       0 {1f*wscale}
Xcb1      vdd_buf  0 p1 c1 0 clock_buffer
Xob1      vdd_buf  0 p1 0 output_buffer_dummy
Cw_p2     p2       0 {1f*wscale}
Xcb2      vdd_buf  0 p2 c2 0 clock_buffer
Xob2      vdd_buf  0 p2 o2 0 vdd_buf output_buffer
Cload2    o2       0 20f
Cw_p3     p3       0 {1f*wscale}
Xcb3      vdd_buf  0 p3 c3 0 clock_buffer
Xob3      vdd_buf  0 p3 0 output_buffer_dummy
Cw_p4     p4       0 {1f*wscale}
Xcb4      vdd_buf  0 p4 c4 0 clock_buffer
Xob4      vdd_buf  0 p4 o4 0 vdd_buf output_buffer
Cload4    o4       0 20f
Cw_p5     p5       0 {1f*wscale}
Xcb5      vdd_buf  0 p5 c5 0 clock_buffer
Xob5      vdd_buf  0 p5 0 output_buffer_dummy
Cw_p6     p6       0 {1f*wscale}
Xcb6      vdd_buf  0 p6 c6 0 clock_buffer
Xob6      vdd_buf  0 p6 o6 0 vdd_buf output_buffer
Cload6    o6       0 20f
Cw_p7     p7       0 {1f*wscale}
Xcb7      vdd_buf  0 p7 c7 0 clock_buffer
Xob7      vdd_buf  0 p7 0 output_buffer_dummy

* A 100 Mohm shunt on every node lets the operating point of the disabled ring
* converge; without it the kit models return NaN in some Newton steps.
.options method=trap rshunt=1e8
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xob0.latch)={vdd} v(xob0.latchb)=0 v(xob0.g)={vdd} v(xob0.early)=0 v(xob0.lp)={vdd}
.ic v(xob2.latch)={vdd} v(xob2.latchb)=0 v(xob2.g)={vdd} v(xob2.early)=0 v(xob2.lp)={vdd}
.ic v(xob4.latch)={vdd} v(xob4.latchb)=0 v(xob4.g)={vdd} v(xob4.early)=0 v(xob4.lp)={vdd}
.ic v(xob6.latch)={vdd} v(xob6.latchb)=0 v(xob6.g)={vdd} v(xob6.early)=0 v(xob6.lp)={vdd}
.csparam supply = {vdd}
.csparam tmeas  = {t_meas}
.tran 1p {t_stop} 0 1p

.control
run
meas tran rail_v  avg v(fine) from=tmeas to=7n
let vth = rail_v/2
meas tran ta when v(p0)=vth rise=1 from=tmeas
meas tran tb when v(p0)=vth rise=5 from=tmeas
meas tran tf when v(p0)=vth fall=1 from=ta
meas tran t2 when v(p2)=vth rise=1 from=ta
meas tran t4 when v(p4)=vth rise=1 from=ta
let period  = (tb - ta)/4
let freq_ghz = 1e-9/period
let duty_pct = 100*(tf - ta)/period
let quad_deg = 360*(t2 - ta)/period
let anti_deg = 360*(t4 - ta)/period
meas tran i_ring avg i(Vring_dd) from=ta to=tb
meas tran i_dac  avg i(Vdac_dd)  from=ta to=tb
meas tran i_bias avg i(Vbias_dd) from=ta to=tb
meas tran i_buf  avg i(Vbuf_dd)  from=ta to=tb
let ring_mw = -i_ring*supply*1e3
let dac_mw  = -i_dac*supply*1e3
let bias_mw = -i_bias*supply*1e3
let buf_mw  = -i_buf*supply*1e3
let core_mw = ring_mw + dac_mw + bias_mw
let reached = time[length(time)-1]*1e9
echo "freq_ghz = $&freq_ghz"
echo "duty_pct = $&duty_pct"
echo "quad_deg = $&quad_deg"
echo "anti_deg = $&anti_deg"
echo "rail_v = $&rail_v"
echo "ring_mw = $&ring_mw"
echo "dac_mw = $&dac_mw"
echo "bias_mw = $&bias_mw"
echo "core_mw = $&core_mw"
echo "buf_mw = $&buf_mw"
echo "reached_ns = $&reached"
.endc
.end
