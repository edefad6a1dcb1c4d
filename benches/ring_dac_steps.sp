fine DAC carries and band step by operating point
* ------------------------------------------------------------
* ring_dac_steps.sp: fine DAC monotonicity and band unit
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param rail_v = 0.36

* ------------------------------------------------------------
* supplies and sources
* ------------------------------------------------------------
Vbias_dd  vdd_bias 0 {vdd}
Vdac_dd   vdd_dac  0 {vdd}
Vring_dd  vdd_ring 0 {vdd}
Ven       en_src   0 {vdd}
Ren       en_src   en 200
* code pins through copies of the logic's output flop, on their own supply
Vdd_logic vdd_logic 0 {vdd}
Vband0    band0_src    0 0
Xld_band0 vdd_logic 0 band0_src band0 logic_driver
Vband1    band1_src    0 0
Xld_band1 vdd_logic 0 band1_src band1 logic_driver
Vband2    band2_src    0 0
Xld_band2 vdd_logic 0 band2_src band2 logic_driver
Vband3    band3_src    0 0
Xld_band3 vdd_logic 0 band3_src band3 logic_driver
Vt0       t0_src       0 0
Xld_t0    vdd_logic 0 t0_src t0 logic_driver
Vt1       t1_src       0 0
Xld_t1    vdd_logic 0 t1_src t1 logic_driver
Vt2       t2_src       0 0
Xld_t2    vdd_logic 0 t2_src t2 logic_driver
Vt3       t3_src       0 0
Xld_t3    vdd_logic 0 t3_src t3 logic_driver
Vt4       t4_src       0 0
Xld_t4    vdd_logic 0 t4_src t4 logic_driver
Vt5       t5_src       0 0
Xld_t5    vdd_logic 0 t5_src t5 logic_driver
Vt6       t6_src       0 0
Xld_t6    vdd_logic 0 t6_src t6 logic_driver
Vt7       t7_src       0 0
Xld_t7    vdd_logic 0 t7_src t7 logic_driver
Vt8       t8_src       0 0
Xld_t8    vdd_logic 0 t8_src t8 logic_driver
Vt9       t9_src       0 0
Xld_t9    vdd_logic 0 t9_src t9 logic_driver
Vt10      t10_src      0 0
Xld_t10   vdd_logic 0 t10_src t10 logic_driver
Vt11      t11_src      0 0
Xld_t11   vdd_logic 0 t11_src t11 logic_driver
Vt12      t12_src      0 0
Xld_t12   vdd_logic 0 t12_src t12 logic_driver
Vt13      t13_src      0 0
Xld_t13   vdd_logic 0 t13_src t13 logic_driver
Vt14      t14_src      0 0
Xld_t14   vdd_logic 0 t14_src t14 logic_driver
Vb0       b0_src       0 0
Xld_b0    vdd_logic 0 b0_src b0 logic_driver
Vb1       b1_src       0 0
Xld_b1    vdd_logic 0 b1_src b1 logic_driver
Vb2       b2_src       0 0
Xld_b2    vdd_logic 0 b2_src b2 logic_driver
Vb3       b3_src       0 0
Xld_b3    vdd_logic 0 b3_src b3 logic_driver
Vb4       b4_src       0 0
Xld_b4    vdd_logic 0 b4_src b4 logic_driver
Vb5       b5_src       0 0
Xld_b5    vdd_logic 0 b5_src b5 logic_driver

* the rail held at its 4 GHz level, so the source measures the tuning current
Vrail     fine     0 {rail_v}

Xbias     vdd_bias 0 en nbias pbias bias
Xdac      vdd_dac  0 en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+         b0 b1 b2 b3 b4 b5 fine fine_dac
Xring     vdd_ring 0 en pbias band0 band1 band2 band3 fine p0 p1 p2 p3 p4 p5 p6 p7 ring

* A 100 Mohm shunt on every node lets the operating point converge.
.options rshunt=1e8
.csparam supply = {vdd}

.control
* rail current at zero code, band 0
op
let i_ref = i(Vrail)
set i_0 = "$&i_ref"

* one band unit
alter Vband0 dc = $&supply
op
let i_step = i(Vrail)
set i_band = "$&i_step"
alter Vband0 dc = 0

* every binary carry at two thermometer levels, every thermometer step
alter Vb0 dc = $&supply
op
let i_code = i(Vrail)
set i_1 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = $&supply
op
let i_code = i(Vrail)
set i_2 = "$&i_code"
alter Vb0 dc = $&supply
op
let i_code = i(Vrail)
set i_3 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = $&supply
op
let i_code = i(Vrail)
set i_4 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
op
let i_code = i(Vrail)
set i_7 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = $&supply
op
let i_code = i(Vrail)
set i_8 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
op
let i_code = i(Vrail)
set i_15 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = $&supply
op
let i_code = i(Vrail)
set i_16 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
op
let i_code = i(Vrail)
set i_31 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_32 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
op
let i_code = i(Vrail)
set i_63 = "$&i_code"
alter Vt0 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_64 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_127 = "$&i_code"
alter Vt1 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_128 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_191 = "$&i_code"
alter Vt2 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_192 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_255 = "$&i_code"
alter Vt3 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_256 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_319 = "$&i_code"
alter Vt4 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_320 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_383 = "$&i_code"
alter Vt5 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_384 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_447 = "$&i_code"
alter Vt6 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_448 = "$&i_code"
alter Vb0 dc = $&supply
op
let i_code = i(Vrail)
set i_449 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = $&supply
op
let i_code = i(Vrail)
set i_450 = "$&i_code"
alter Vb0 dc = $&supply
op
let i_code = i(Vrail)
set i_451 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = $&supply
op
let i_code = i(Vrail)
set i_452 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
op
let i_code = i(Vrail)
set i_455 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = $&supply
op
let i_code = i(Vrail)
set i_456 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
op
let i_code = i(Vrail)
set i_463 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = $&supply
op
let i_code = i(Vrail)
set i_464 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
op
let i_code = i(Vrail)
set i_479 = "$&i_code"
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_480 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
op
let i_code = i(Vrail)
set i_511 = "$&i_code"
alter Vt7 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_512 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_575 = "$&i_code"
alter Vt8 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_576 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_639 = "$&i_code"
alter Vt9 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_640 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_703 = "$&i_code"
alter Vt10 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_704 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_767 = "$&i_code"
alter Vt11 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_768 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_831 = "$&i_code"
alter Vt12 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_832 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_895 = "$&i_code"
alter Vt13 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_896 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_959 = "$&i_code"
alter Vt14 dc = $&supply
alter Vb0 dc = 0
alter Vb1 dc = 0
alter Vb2 dc = 0
alter Vb3 dc = 0
alter Vb4 dc = 0
alter Vb5 dc = 0
op
let i_code = i(Vrail)
set i_960 = "$&i_code"
alter Vb0 dc = $&supply
alter Vb1 dc = $&supply
alter Vb2 dc = $&supply
alter Vb3 dc = $&supply
alter Vb4 dc = $&supply
alter Vb5 dc = $&supply
op
let i_code = i(Vrail)
set i_1023 = "$&i_code"

* figures
let lsb_ua      = ($i_1023 - $i_0)/1023*1e6
let band_unit_ua = ($i_band - $i_0)*1e6
let fs_bands    = ($i_1023 - $i_0)/($i_band - $i_0)
let min_step_lsb = (($i_1) - ($i_0))*1e6/lsb_ua
let max_step_lsb = (($i_1) - ($i_0))*1e6/lsb_ua
let step = (($i_2) - ($i_1))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_4) - ($i_3))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_8) - ($i_7))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_16) - ($i_15))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_32) - ($i_31))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_449) - ($i_448))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_450) - ($i_449))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_452) - ($i_451))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_456) - ($i_455))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_464) - ($i_463))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_480) - ($i_479))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_64) - ($i_63))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_128) - ($i_127))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_192) - ($i_191))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_256) - ($i_255))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_320) - ($i_319))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_384) - ($i_383))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_448) - ($i_447))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_512) - ($i_511))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_576) - ($i_575))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_640) - ($i_639))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_704) - ($i_703))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_768) - ($i_767))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_832) - ($i_831))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_896) - ($i_895))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let step = (($i_960) - ($i_959))*1e6/lsb_ua
if step < min_step_lsb
  let min_step_lsb = step
end
if step > max_step_lsb
  let max_step_lsb = step
end
let monotonic = 0
if min_step_lsb > 0
  let monotonic = 1
end
echo "dac_lsb_ua = $&lsb_ua"
echo "band_unit_ua = $&band_unit_ua"
echo "dac_full_scale_bands = $&fs_bands"
echo "dac_min_step_lsb = $&min_step_lsb"
echo "dac_max_step_lsb = $&max_step_lsb"
echo "dac_monotonic = $&monotonic"
.endc
.end
