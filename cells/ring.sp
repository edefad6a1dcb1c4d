* ------------------------------------------------------------
* ring.sp: four-stage pseudo-differential current-starved ring
* ------------------------------------------------------------
.subckt ring vdd vss en pbias band0 band1 band2 band3 fine p0 p1 p2 p3 p4 p5 p6 p7

* ------------------------------------------------------------
* enable
* ------------------------------------------------------------
Nen_n     en_b     en       vss   vss   nmos_rvt  nfin=2
Nen_p     en_b     en       vdd   vdd   pmos_rvt  nfin=2
Nei_n     en_i     en_b     vss   vss   nmos_rvt  nfin=1
Nei_p     en_i     en_b     vdd   vdd   pmos_rvt  nfin=1

* The clamps let go about 0.5 ns after the legs turn on, once the rail is up.
* Releasing them with the rail still low starts every node from ground and
* the ring can settle into its even-mode latch.
Rdelay    en_i     en_late  {25k*rscale}
Cdelay    en_late  vss      {20f*cscale}
Ncd1_n    late_b   en_late  vss   vss   nmos_rvt  nfin=1  l=42n
Ncd1_p    late_b   en_late  vdd   vdd   pmos_rvt  nfin=1  l=42n
Ncd2_n    late_d   late_b   vss   vss   nmos_rvt  nfin=3
Ncd2_p    late_d   late_b   vdd   vdd   pmos_rvt  nfin=3
Ncd3_n    clamp    late_d   vss   vss   nmos_rvt  nfin=12
Ncd3_p    clamp    late_d   vdd   vdd   pmos_rvt  nfin=12

* rail held low while disabled, so the stopped ring has a defined state
Nrail_off fine     en_b     vss   vss   nmos_rvt  nfin=32

* p0 and p1 sit three inverters apart on the loop, so holding both low leaves
* two opposed edges pending and the ring always starts in its odd mode
Nhold0    p0       clamp    vss   vss   nmos_lvt  nfin=64
Nhold1    p1       clamp    vss   vss   nmos_lvt  nfin=64

* ------------------------------------------------------------
* band legs
* ------------------------------------------------------------
* unit leg 170 fins at l=42n, about 0.44 mA at tt; the base leg sets the bottom of band 0
* NOR of band and en per leg, so a disabled ring draws no leg current
Nbase_s   base_d   pbias    vdd   vdd   pmos_rvt  nfin=440  l=42n
Nbase_w   fine     en_b     base_d vdd  pmos_slvt nfin=220
Nb0i_n    band0_b  band0    vss   vss   nmos_rvt  nfin=1
Nb0i_p    band0_b  band0    vdd   vdd   pmos_rvt  nfin=1
Nb0o_na   band0_on band0_b  vss   vss   nmos_rvt  nfin=1
Nb0o_nb   band0_on en_b     vss   vss   nmos_rvt  nfin=1
Nb0o_pa   band0_on band0_b  b0_mid vdd  pmos_rvt  nfin=2
Nb0o_pb   b0_mid  en_b     vdd   vdd   pmos_rvt  nfin=2
Nb0g_n    band0_g  band0_on vss   vss   nmos_rvt  nfin=1
Nb0g_p    band0_g  band0_on vdd   vdd   pmos_rvt  nfin=1
Nb0_s     b0_d     pbias    vdd   vdd   pmos_rvt  nfin=170  l=42n
Nb0_w     fine     band0_g  b0_d vdd  pmos_slvt nfin=85
Nb1i_n    band1_b  band1    vss   vss   nmos_rvt  nfin=1
Nb1i_p    band1_b  band1    vdd   vdd   pmos_rvt  nfin=1
Nb1o_na   band1_on band1_b  vss   vss   nmos_rvt  nfin=1
Nb1o_nb   band1_on en_b     vss   vss   nmos_rvt  nfin=1
Nb1o_pa   band1_on band1_b  b1_mid vdd  pmos_rvt  nfin=2
Nb1o_pb   b1_mid  en_b     vdd   vdd   pmos_rvt  nfin=2
Nb1g_n    band1_g  band1_on vss   vss   nmos_rvt  nfin=2
Nb1g_p    band1_g  band1_on vdd   vdd   pmos_rvt  nfin=2
Nb1_s     b1_d     pbias    vdd   vdd   pmos_rvt  nfin=340  l=42n
Nb1_w     fine     band1_g  b1_d vdd  pmos_slvt nfin=170
Nb2i_n    band2_b  band2    vss   vss   nmos_rvt  nfin=1
Nb2i_p    band2_b  band2    vdd   vdd   pmos_rvt  nfin=1
Nb2o_na   band2_on band2_b  vss   vss   nmos_rvt  nfin=1
Nb2o_nb   band2_on en_b     vss   vss   nmos_rvt  nfin=1
Nb2o_pa   band2_on band2_b  b2_mid vdd  pmos_rvt  nfin=2
Nb2o_pb   b2_mid  en_b     vdd   vdd   pmos_rvt  nfin=2
Nb2g_n    band2_g  band2_on vss   vss   nmos_rvt  nfin=4
Nb2g_p    band2_g  band2_on vdd   vdd   pmos_rvt  nfin=4
Nb2_s     b2_d     pbias    vdd   vdd   pmos_rvt  nfin=680  l=42n
Nb2_w     fine     band2_g  b2_d vdd  pmos_slvt nfin=340
Nb3i_n    band3_b  band3    vss   vss   nmos_rvt  nfin=1
Nb3i_p    band3_b  band3    vdd   vdd   pmos_rvt  nfin=1
Nb3o_na   band3_on band3_b  vss   vss   nmos_rvt  nfin=1
Nb3o_nb   band3_on en_b     vss   vss   nmos_rvt  nfin=1
Nb3o_pa   band3_on band3_b  b3_mid vdd  pmos_rvt  nfin=2
Nb3o_pb   b3_mid  en_b     vdd   vdd   pmos_rvt  nfin=2
Nb3g_n    band3_g  band3_on vss   vss   nmos_rvt  nfin=8
Nb3g_p    band3_g  band3_on vdd   vdd   pmos_rvt  nfin=8
Nb3_s     b3_d     pbias    vdd   vdd   pmos_rvt  nfin=1360  l=42n
Nb3_w     fine     band3_g  b3_d vdd  pmos_slvt nfin=680
* ------------------------------------------------------------
* stages
* ------------------------------------------------------------
* Each inverter feeds the node five phases on, p(k) to p(k+5), so every hop is
* 180 plus 45 degrees and p(k+1) lags p(k) by T/8.  Low-VT at 2L keeps 5.3 GHz
* at ss inside 0.4 V of rail; the keepers are half strength.
Ns05_n    p5       p0       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns05_p    p5       p0       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns41_n    p1       p4       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns41_p    p1       p4       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns52_n    p2       p5       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns52_p    p2       p5       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns16_n    p6       p1       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns16_p    p6       p1       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns27_n    p7       p2       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns27_p    p7       p2       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns63_n    p3       p6       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns63_p    p3       p6       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns74_n    p4       p7       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns74_p    p4       p7       fine  vdd   pmos_lvt  nfin=1536 l=42n
Ns30_n    p0       p3       vss   vss   nmos_lvt  nfin=1024 l=42n
Ns30_p    p0       p3       fine  vdd   pmos_lvt  nfin=1536 l=42n

* cross-coupled keepers
Nk04_n    p4       p0       vss   vss   nmos_lvt  nfin=512  l=42n
Nk04_p    p4       p0       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk15_n    p5       p1       vss   vss   nmos_lvt  nfin=512  l=42n
Nk15_p    p5       p1       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk26_n    p6       p2       vss   vss   nmos_lvt  nfin=512  l=42n
Nk26_p    p6       p2       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk37_n    p7       p3       vss   vss   nmos_lvt  nfin=512  l=42n
Nk37_p    p7       p3       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk40_n    p0       p4       vss   vss   nmos_lvt  nfin=512  l=42n
Nk40_p    p0       p4       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk51_n    p1       p5       vss   vss   nmos_lvt  nfin=512  l=42n
Nk51_p    p1       p5       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk62_n    p2       p6       vss   vss   nmos_lvt  nfin=512  l=42n
Nk62_p    p2       p6       fine  vdd   pmos_lvt  nfin=768  l=42n
Nk73_n    p3       p7       vss   vss   nmos_lvt  nfin=512  l=42n
Nk73_p    p3       p7       fine  vdd   pmos_lvt  nfin=768  l=42n

* ------------------------------------------------------------
* wire loads
* ------------------------------------------------------------
Cw_en_b       en_b       vss {0.15f*wscale}
Cw_en_i       en_i       vss {0.15f*wscale}
Cw_en_late    en_late    vss {0.15f*wscale}
Cw_late_b     late_b     vss {0.15f*wscale}
Cw_late_d     late_d     vss {0.15f*wscale}
Cw_clamp      clamp      vss {0.15f*wscale}
Cw_base_d     base_d     vss {0.15f*wscale}
Cw_band0_b    band0_b    vss {0.15f*wscale}
Cw_band0_on   band0_on   vss {0.15f*wscale}
Cw_b0_mid     b0_mid     vss {0.15f*wscale}
Cw_band0_g    band0_g    vss {0.15f*wscale}
Cw_b0_d       b0_d       vss {0.15f*wscale}
Cw_band1_b    band1_b    vss {0.15f*wscale}
Cw_band1_on   band1_on   vss {0.15f*wscale}
Cw_b1_mid     b1_mid     vss {0.15f*wscale}
Cw_band1_g    band1_g    vss {0.15f*wscale}
Cw_b1_d       b1_d       vss {0.15f*wscale}
Cw_band2_b    band2_b    vss {0.15f*wscale}
Cw_band2_on   band2_on   vss {0.15f*wscale}
Cw_b2_mid     b2_mid     vss {0.15f*wscale}
Cw_band2_g    band2_g    vss {0.15f*wscale}
Cw_b2_d       b2_d       vss {0.15f*wscale}
Cw_band3_b    band3_b    vss {0.15f*wscale}
Cw_band3_on   band3_on   vss {0.15f*wscale}
Cw_b3_mid     b3_mid     vss {0.15f*wscale}
Cw_band3_g    band3_g    vss {0.15f*wscale}
Cw_b3_d       b3_d       vss {0.15f*wscale}
.ends ring
