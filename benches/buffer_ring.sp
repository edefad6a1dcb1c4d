buffer ring: buffered ring phases at two bands
* ------------------------------------------------------------
* buffer_ring.sp: duty and spacing of buffered ring phases
* ------------------------------------------------------------
.include header.sp
.include cells.sp

* ------------------------------------------------------------
* tuning core with its buffers
* ------------------------------------------------------------
* Every node carries one clock buffer and one output buffer, the odd nodes'
* being the dummies that end at drive1; the driven outputs see 20 fF.
.subckt buffer_ring_core vdd_buf o0 o2 o4 o6 c0 c2 c4 c6 band=8 fine=512
.param therm = {floor(fine/64)}
.param low   = {fine - 64*therm}
.param band0_v = {vdd*(floor(band/1) - 2*floor(band/2))}
.param band1_v = {vdd*(floor(band/2) - 2*floor(band/4))}
.param band2_v = {vdd*(floor(band/4) - 2*floor(band/8))}
.param band3_v = {vdd*(floor(band/8) - 2*floor(band/16))}
.param t0_v = {vdd*min(max(therm-0, 0), 1)}
.param t1_v = {vdd*min(max(therm-1, 0), 1)}
.param t2_v = {vdd*min(max(therm-2, 0), 1)}
.param t3_v = {vdd*min(max(therm-3, 0), 1)}
.param t4_v = {vdd*min(max(therm-4, 0), 1)}
.param t5_v = {vdd*min(max(therm-5, 0), 1)}
.param t6_v = {vdd*min(max(therm-6, 0), 1)}
.param t7_v = {vdd*min(max(therm-7, 0), 1)}
.param t8_v = {vdd*min(max(therm-8, 0), 1)}
.param t9_v = {vdd*min(max(therm-9, 0), 1)}
.param t10_v = {vdd*min(max(therm-10, 0), 1)}
.param t11_v = {vdd*min(max(therm-11, 0), 1)}
.param t12_v = {vdd*min(max(therm-12, 0), 1)}
.param t13_v = {vdd*min(max(therm-13, 0), 1)}
.param t14_v = {vdd*min(max(therm-14, 0), 1)}
.param b0_v = {vdd*(floor(low/1) - 2*floor(low/2))}
.param b1_v = {vdd*(floor(low/2) - 2*floor(low/4))}
.param b2_v = {vdd*(floor(low/4) - 2*floor(low/8))}
.param b3_v = {vdd*(floor(low/8) - 2*floor(low/16))}
.param b4_v = {vdd*(floor(low/16) - 2*floor(low/32))}
.param b5_v = {vdd*(floor(low/32) - 2*floor(low/64))}

Vground   vss      0   0
Vcore_dd  vdd      vss {vdd}

* The bias starts enabled so the operating point holds its settled gate line;
* the ring is enabled at 100 ps as in the ring's own bench.
Ven_bias  en_bias  vss {vdd}
Ven       en_src   vss pwl(0 0 100p 0 120p {vdd})
Ren       en_src   en  200
Cen       en       vss 1f
Vband0    band0_src  vss {band0_v}
Rband0    band0_src  band0 200
Cband0    band0      vss 1f
Vband1    band1_src  vss {band1_v}
Rband1    band1_src  band1 200
Cband1    band1      vss 1f
Vband2    band2_src  vss {band2_v}
Rband2    band2_src  band2 200
Cband2    band2      vss 1f
Vband3    band3_src  vss {band3_v}
Rband3    band3_src  band3 200
Cband3    band3      vss 1f
Vt0       t0_src  vss {t0_v}
Rt0       t0_src  t0 200
Ct0       t0      vss 1f
Vt1       t1_src  vss {t1_v}
Rt1       t1_src  t1 200
Ct1       t1      vss 1f
Vt2       t2_src  vss {t2_v}
Rt2       t2_src  t2 200
Ct2       t2      vss 1f
Vt3       t3_src  vss {t3_v}
Rt3       t3_src  t3 200
Ct3       t3      vss 1f
Vt4       t4_src  vss {t4_v}
Rt4       t4_src  t4 200
Ct4       t4      vss 1f
Vt5       t5_src  vss {t5_v}
Rt5       t5_src  t5 200
Ct5       t5      vss 1f
Vt6       t6_src  vss {t6_v}
Rt6       t6_src  t6 200
Ct6       t6      vss 1f
Vt7       t7_src  vss {t7_v}
Rt7       t7_src  t7 200
Ct7       t7      vss 1f
Vt8       t8_src  vss {t8_v}
Rt8       t8_src  t8 200
Ct8       t8      vss 1f
Vt9       t9_src  vss {t9_v}
Rt9       t9_src  t9 200
Ct9       t9      vss 1f
Vt10      t10_src  vss {t10_v}
Rt10      t10_src  t10 200
Ct10      t10      vss 1f
Vt11      t11_src  vss {t11_v}
Rt11      t11_src  t11 200
Ct11      t11      vss 1f
Vt12      t12_src  vss {t12_v}
Rt12      t12_src  t12 200
Ct12      t12      vss 1f
Vt13      t13_src  vss {t13_v}
Rt13      t13_src  t13 200
Ct13      t13      vss 1f
Vt14      t14_src  vss {t14_v}
Rt14      t14_src  t14 200
Ct14      t14      vss 1f
Vb0       b0_src  vss {b0_v}
Rb0       b0_src  b0 200
Cb0       b0      vss 1f
Vb1       b1_src  vss {b1_v}
Rb1       b1_src  b1 200
Cb1       b1      vss 1f
Vb2       b2_src  vss {b2_v}
Rb2       b2_src  b2 200
Cb2       b2      vss 1f
Vb3       b3_src  vss {b3_v}
Rb3       b3_src  b3 200
Cb3       b3      vss 1f
Vb4       b4_src  vss {b4_v}
Rb4       b4_src  b4 200
Cb4       b4      vss 1f
Vb5       b5_src  vss {b5_v}
Rb5       b5_src  b5 200
Cb5       b5      vss 1f

Xbias     vdd vss en_bias nbias pbias bias
Xdac      vdd vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+         b0 b1 b2 b3 b4 b5 fine fine_dac
Xring     vdd vss en pbias band0 band1 band2 band3 fine p0 p1 p2 p3 p4 p5 p6 p7 ring
Cw_pbias  pbias    vss {4f*wscale}
Cw_nbias  nbias    vss {4f*wscale}
Cw_fine   fine     vss {1f*wscale}

Cw_p0     p0      vss {1f*wscale}
Xclock0   vdd_buf vss p0 c0 vss clock_buffer
Cclock0   c0      vss 5f
Xoutput0  vdd_buf vss p0 o0 vss vdd_buf output_buffer
Coutput0  o0      vss 20f
Cw_p1     p1      vss {1f*wscale}
Xclock1   vdd_buf vss p1 c1 vss clock_buffer
Cclock1   c1      vss 5f
Xoutput1  vdd_buf vss p1 vss output_buffer_dummy
Cw_p2     p2      vss {1f*wscale}
Xclock2   vdd_buf vss p2 c2 vss clock_buffer
Cclock2   c2      vss 5f
Xoutput2  vdd_buf vss p2 o2 vss vdd_buf output_buffer
Coutput2  o2      vss 20f
Cw_p3     p3      vss {1f*wscale}
Xclock3   vdd_buf vss p3 c3 vss clock_buffer
Cclock3   c3      vss 5f
Xoutput3  vdd_buf vss p3 vss output_buffer_dummy
Cw_p4     p4      vss {1f*wscale}
Xclock4   vdd_buf vss p4 c4 vss clock_buffer
Cclock4   c4      vss 5f
Xoutput4  vdd_buf vss p4 o4 vss vdd_buf output_buffer
Coutput4  o4      vss 20f
Cw_p5     p5      vss {1f*wscale}
Xclock5   vdd_buf vss p5 c5 vss clock_buffer
Cclock5   c5      vss 5f
Xoutput5  vdd_buf vss p5 vss output_buffer_dummy
Cw_p6     p6      vss {1f*wscale}
Xclock6   vdd_buf vss p6 c6 vss clock_buffer
Cclock6   c6      vss 5f
Xoutput6  vdd_buf vss p6 o6 vss vdd_buf output_buffer
Coutput6  o6      vss 20f
Cw_p7     p7      vss {1f*wscale}
Xclock7   vdd_buf vss p7 c7 vss clock_buffer
Cclock7   c7      vss 5f
Xoutput7  vdd_buf vss p7 vss output_buffer_dummy
.ends buffer_ring_core

* ------------------------------------------------------------
* two bands
* ------------------------------------------------------------
Vbuf_dd   vdd_buf  0   {vdd}
Xfast     vdd_buf  f0 f2 f4 f6 fc0 fc2 fc4 fc6 buffer_ring_core band=8 fine=512
Xslow     vdd_buf  s0 s2 s4 s6 sc0 sc2 sc4 sc6 buffer_ring_core band=1 fine=512

* restorer operating points
* The deck's operating point does not converge from zero with 32 self-biased
* restorers on two rings; starting their bias and output nodes at vdd/2 lets it.
.nodeset v(xfast.xclock0.bias)={vdd/2} v(xfast.xclock0.restore)={vdd/2}
.nodeset v(xfast.xoutput0.bias)={vdd/2} v(xfast.xoutput0.restore)={vdd/2}
.nodeset v(xfast.xclock1.bias)={vdd/2} v(xfast.xclock1.restore)={vdd/2}
.nodeset v(xfast.xoutput1.bias)={vdd/2} v(xfast.xoutput1.restore)={vdd/2}
.nodeset v(xfast.xclock2.bias)={vdd/2} v(xfast.xclock2.restore)={vdd/2}
.nodeset v(xfast.xoutput2.bias)={vdd/2} v(xfast.xoutput2.restore)={vdd/2}
.nodeset v(xfast.xclock3.bias)={vdd/2} v(xfast.xclock3.restore)={vdd/2}
.nodeset v(xfast.xoutput3.bias)={vdd/2} v(xfast.xoutput3.restore)={vdd/2}
.nodeset v(xfast.xclock4.bias)={vdd/2} v(xfast.xclock4.restore)={vdd/2}
.nodeset v(xfast.xoutput4.bias)={vdd/2} v(xfast.xoutput4.restore)={vdd/2}
.nodeset v(xfast.xclock5.bias)={vdd/2} v(xfast.xclock5.restore)={vdd/2}
.nodeset v(xfast.xoutput5.bias)={vdd/2} v(xfast.xoutput5.restore)={vdd/2}
.nodeset v(xfast.xclock6.bias)={vdd/2} v(xfast.xclock6.restore)={vdd/2}
.nodeset v(xfast.xoutput6.bias)={vdd/2} v(xfast.xoutput6.restore)={vdd/2}
.nodeset v(xfast.xclock7.bias)={vdd/2} v(xfast.xclock7.restore)={vdd/2}
.nodeset v(xfast.xoutput7.bias)={vdd/2} v(xfast.xoutput7.restore)={vdd/2}
.nodeset v(xslow.xclock0.bias)={vdd/2} v(xslow.xclock0.restore)={vdd/2}
.nodeset v(xslow.xoutput0.bias)={vdd/2} v(xslow.xoutput0.restore)={vdd/2}
.nodeset v(xslow.xclock1.bias)={vdd/2} v(xslow.xclock1.restore)={vdd/2}
.nodeset v(xslow.xoutput1.bias)={vdd/2} v(xslow.xoutput1.restore)={vdd/2}
.nodeset v(xslow.xclock2.bias)={vdd/2} v(xslow.xclock2.restore)={vdd/2}
.nodeset v(xslow.xoutput2.bias)={vdd/2} v(xslow.xoutput2.restore)={vdd/2}
.nodeset v(xslow.xclock3.bias)={vdd/2} v(xslow.xclock3.restore)={vdd/2}
.nodeset v(xslow.xoutput3.bias)={vdd/2} v(xslow.xoutput3.restore)={vdd/2}
.nodeset v(xslow.xclock4.bias)={vdd/2} v(xslow.xclock4.restore)={vdd/2}
.nodeset v(xslow.xoutput4.bias)={vdd/2} v(xslow.xoutput4.restore)={vdd/2}
.nodeset v(xslow.xclock5.bias)={vdd/2} v(xslow.xclock5.restore)={vdd/2}
.nodeset v(xslow.xoutput5.bias)={vdd/2} v(xslow.xoutput5.restore)={vdd/2}
.nodeset v(xslow.xclock6.bias)={vdd/2} v(xslow.xclock6.restore)={vdd/2}
.nodeset v(xslow.xoutput6.bias)={vdd/2} v(xslow.xoutput6.restore)={vdd/2}
.nodeset v(xslow.xclock7.bias)={vdd/2} v(xslow.xclock7.restore)={vdd/2}
.nodeset v(xslow.xoutput7.bias)={vdd/2} v(xslow.xoutput7.restore)={vdd/2}

.options method=trap rshunt=1e9
* The output gate's latch and gate held open (oe high) for the operating
* point only: left free, the latch's loop is half open with the restorer at
* its trip point.
.ic v(xfast.xoutput0.latch)={vdd} v(xfast.xoutput0.latchb)=0 v(xfast.xoutput0.g)={vdd} v(xfast.xoutput0.early)=0 v(xfast.xoutput0.lp)={vdd}
.ic v(xfast.xoutput2.latch)={vdd} v(xfast.xoutput2.latchb)=0 v(xfast.xoutput2.g)={vdd} v(xfast.xoutput2.early)=0 v(xfast.xoutput2.lp)={vdd}
.ic v(xfast.xoutput4.latch)={vdd} v(xfast.xoutput4.latchb)=0 v(xfast.xoutput4.g)={vdd} v(xfast.xoutput4.early)=0 v(xfast.xoutput4.lp)={vdd}
.ic v(xfast.xoutput6.latch)={vdd} v(xfast.xoutput6.latchb)=0 v(xfast.xoutput6.g)={vdd} v(xfast.xoutput6.early)=0 v(xfast.xoutput6.lp)={vdd}
.ic v(xslow.xoutput0.latch)={vdd} v(xslow.xoutput0.latchb)=0 v(xslow.xoutput0.g)={vdd} v(xslow.xoutput0.early)=0 v(xslow.xoutput0.lp)={vdd}
.ic v(xslow.xoutput2.latch)={vdd} v(xslow.xoutput2.latchb)=0 v(xslow.xoutput2.g)={vdd} v(xslow.xoutput2.early)=0 v(xslow.xoutput2.lp)={vdd}
.ic v(xslow.xoutput4.latch)={vdd} v(xslow.xoutput4.latchb)=0 v(xslow.xoutput4.g)={vdd} v(xslow.xoutput4.early)=0 v(xslow.xoutput4.lp)={vdd}
.ic v(xslow.xoutput6.latch)={vdd} v(xslow.xoutput6.latchb)=0 v(xslow.xoutput6.g)={vdd} v(xslow.xoutput6.early)=0 v(xslow.xoutput6.lp)={vdd}
.tran 1p 10n 0 1p

.control
run
let reached = 1e9*time[length(time)-1]
echo "reached_ns = $&reached"
let vout  = v(vdd_buf)[0]/2
let start = 7n

foreach core f s
  * period from p0's output
  meas tran first when v({$core}0)=$&vout rise=1 td=$&start
  meas tran fifth when v({$core}0)=$&vout rise=5 td=$&start
  let period = (fifth-first)/4
  let freq = 1e-9/period
  echo "{$core}.freq_ghz = $&freq"

  * duty of each output and clock buffer, over two cycles
  foreach node 0 2 4 6 c0 c2 c4 c6
    meas tran rise1 when v({$core}{$node})=$&vout rise=1 td=$&start
    meas tran fall1 when v({$core}{$node})=$&vout fall=1 td=$&rise1
    meas tran rise2 when v({$core}{$node})=$&vout rise=1 td=$&fall1
    meas tran fall2 when v({$core}{$node})=$&vout fall=1 td=$&rise2
    meas tran rise3 when v({$core}{$node})=$&vout rise=1 td=$&fall2
    let duty = 100*((fall1-rise1)+(fall2-rise2))/(rise3-rise1)
    echo "{$core}.{$node}.duty_pct = $&duty"
  end

  * spacing of the four outputs against a quarter period
  meas tran at0 when v({$core}0)=$&vout rise=1 td=$&start
  meas tran at2 when v({$core}2)=$&vout rise=1 td=$&at0
  meas tran at4 when v({$core}4)=$&vout rise=1 td=$&at2
  meas tran at6 when v({$core}6)=$&vout rise=1 td=$&at4
  let quad2 = 360*(at2-at0)/period
  let quad4 = 360*(at4-at0)/period
  let quad6 = 360*(at6-at0)/period
  echo "{$core}.spacing_90_deg = $&quad2"
  echo "{$core}.spacing_180_deg = $&quad4"
  echo "{$core}.spacing_270_deg = $&quad6"
end
.endc
.end
