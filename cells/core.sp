* ------------------------------------------------------------------------------
* core.sp: the analog core, blocks connected with wire loads
* ------------------------------------------------------------------------------
* Wire loads between blocks are estimates by length at 0.2 fF/um (no layout):
*   ring node to its two buffers       5 um   1.0 fF
*   clock phase to divider and retimer 20 um  4.0 fF (c0 to c270 alike, the
*     divider's clock-pin dummies sit beside the divider)
*   odd clock phase to its dummy      10 um   2.0 fF
*   CK_DIV and CK_REF to the logic's clock roots: carried by the deck with the
*     root's input (4.7 fF: the kit's largest clock buffer input, doubled)
*   retimer outputs to interpolator    5 um   1.0 fF
*   interpolator to quantizer          5 um   1.0 fF
*   receiver to quantizer              5 um   1.0 fF
*   bias lines to ring and DAC        20 um   4.0 fF
*   DAC output to ring rail            5 um   1.0 fF
* Each block has its own supply pin so that benches can measure its power.

* ------------------------------------------------------------------------------
* oscillator: bias, fine DAC, ring, clock and output buffers
* ------------------------------------------------------------------------------
.subckt quadclock_osc vdd_bias vdd_ring vdd_dac vdd_cbuf vdd_obuf vss en_bias en
+ band0 band1 band2 band3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+ c0 c45 c90 c135 c180 c225 c270 c315 out0 out90 out180 out270
+ rail pbias oe sleep
* en stops the ring and its fine DAC, sleep holds every buffer static with its
* output low, and oe gates the four outputs low through each output buffer's
* latch. oe must come from a flop on CK_DIV, which is timed by the ring.

Xbias vdd_bias vss en_bias nbias pbias bias
Xdac  vdd_dac vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+     b0 b1 b2 b3 b4 b5 rail fine_dac
Xring vdd_ring vss en pbias band0 band1 band2 band3 rail p0 p1 p2 p3 p4 p5 p6 p7 ring

* one clock buffer on every ring node, equal loads
Xcb0 vdd_cbuf vss p0 c0   sleep clock_buffer
Xcb1 vdd_cbuf vss p1 c45  sleep clock_buffer
Xcb2 vdd_cbuf vss p2 c90  sleep clock_buffer
Xcb3 vdd_cbuf vss p3 c135 sleep clock_buffer
Xcb4 vdd_cbuf vss p4 c180 sleep clock_buffer
Xcb5 vdd_cbuf vss p5 c225 sleep clock_buffer
Xcb6 vdd_cbuf vss p6 c270 sleep clock_buffer
Xcb7 vdd_cbuf vss p7 c315 sleep clock_buffer

* output buffers: four driven, four dummies on the odd nodes
* Each dummy has the output buffer's front end and first stage with that
* stage's load, so the odd nodes are loaded as the driven ones are.
Xob0 vdd_obuf vss p0 out0   sleep oe output_buffer
Xob1 vdd_obuf vss p1        sleep    output_buffer_dummy
Xob2 vdd_obuf vss p2 out90  sleep oe output_buffer
Xob3 vdd_obuf vss p3        sleep    output_buffer_dummy
Xob4 vdd_obuf vss p4 out180 sleep oe output_buffer
Xob5 vdd_obuf vss p5        sleep    output_buffer_dummy
Xob6 vdd_obuf vss p6 out270 sleep oe output_buffer
Xob7 vdd_obuf vss p7        sleep    output_buffer_dummy

* wire loads
Cw_nbias nbias vss {4f*wscale}
Cw_pbias pbias vss {4f*wscale}
Cw_rail  rail  vss {1f*wscale}
Cw_p0 p0 vss {1f*wscale}
Cw_p1 p1 vss {1f*wscale}
Cw_p2 p2 vss {1f*wscale}
Cw_p3 p3 vss {1f*wscale}
Cw_p4 p4 vss {1f*wscale}
Cw_p5 p5 vss {1f*wscale}
Cw_p6 p6 vss {1f*wscale}
Cw_p7 p7 vss {1f*wscale}
.ends quadclock_osc

* ------------------------------------------------------------------------------
* whole core: oscillator, divider, retimer, interpolator, receiver, quantizer
* ------------------------------------------------------------------------------
.subckt quadclock_core vdd_bias vdd_ring vdd_dac vdd_cbuf vdd_obuf vdd_div vdd_ret
+ vdd_int vdd_qnt vss en_bias en band0 band1 band2 band3
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+ rst m0 m1 m2 m3 m4 q0 q1 w0 w1 w2 w3 ref_in
+ out0 out90 out180 out270 x0 div d clk_ref divout c0 oe sleep ck_div

Xosc vdd_bias vdd_ring vdd_dac vdd_cbuf vdd_obuf vss en_bias en band0 band1 band2 band3
+    t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+    c0 c45 c90 c135 c180 c225 c270 c315 out0 out90 out180 out270 rail pbias oe sleep
+    quadclock_osc

Xdiv vdd_div vss c0 rst m0 m1 m2 m3 m4 divout divider
Xret vdd_ret vss rst divout c0 c90 c180 c270 x0 x1 x2 x3 x4 x5 retimer
Xint vdd_int vss x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 div interpolator
Xrcv vdd_qnt vss ref_in refq receiver
Xqnt vdd_qnt vss refq div d clk_ref quantizer

* CK_DIV has its own driver, so the logic's clock tree does not load x0
Xckd vdd_ret vss x0 ck_div clock_driver
* x1 to x4 carry a copy of that driver, so the interpolator's five edges see
* the same input load: CK_DIV's driver alone on x0 made x0 late by 0.74 ps
* against x4 at tt and set the core's INL. Each copy drives the clock root's
* 4.7 fF (a MOS capacitor in layout), so it switches as CK_DIV's driver does:
* unloaded, its output's sub-picosecond edges stopped the ff runs' steps.
Xckl1 vdd_ret vss x1 ckl1 clock_driver
Xckl2 vdd_ret vss x2 ckl2 clock_driver
Xckl3 vdd_ret vss x3 ckl3 clock_driver
Xckl4 vdd_ret vss x4 ckl4 clock_driver
Cckl1 ckl1 vss 4.7f
Cckl2 ckl2 vss 4.7f
Cckl3 ckl3 vss 4.7f
Cckl4 ckl4 vss 4.7f

* c90, c180 and c270 carry a dummy of the divider's clock pin, as c0 carries
* the divider, so the four retimer phases are loaded alike
Xdl90  vdd_div vss c90  divider_clock_load
Xdl180 vdd_div vss c180 divider_clock_load
Xdl270 vdd_div vss c270 divider_clock_load

* the odd clock phases drive dummy loads like the retimer's clock pins
Cload45  c45  vss 1f
Cload135 c135 vss 1f
Cload225 c225 vss 1f
Cload315 c315 vss 1f

* wire loads
Cw_c0    c0     vss {4f*wscale}
Cw_c45   c45    vss {2f*wscale}
Cw_c90   c90    vss {4f*wscale}
Cw_c135  c135   vss {2f*wscale}
Cw_c180  c180   vss {4f*wscale}
Cw_c225  c225   vss {2f*wscale}
Cw_c270  c270   vss {4f*wscale}
Cw_c315  c315   vss {2f*wscale}
Cw_divout divout vss {2f*wscale}
Cw_x0 x0 vss {1f*wscale}
Cw_x1 x1 vss {1f*wscale}
Cw_x2 x2 vss {1f*wscale}
Cw_x3 x3 vss {1f*wscale}
Cw_x4 x4 vss {1f*wscale}
Cw_x5 x5 vss {1f*wscale}
Cw_div div vss {1f*wscale}
Cw_refq refq vss {1f*wscale}
.ends quadclock_core
