* ------------------------------------------------------------
* fine_dac.sp: segmented PMOS current DAC into the ring rail
* ------------------------------------------------------------
* Every cell's switch is driven by a NAND of its bit and en, so a stopped ring
* (en low) draws no code current into the rail clamp.
.subckt fine_dac vdd vss en pbias t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 out

* ------------------------------------------------------------
* divided gate line for b1 and b0
* ------------------------------------------------------------
* a quarter of the per-fin current, so b1 and b0 keep one fin or more
Nden_n    en_b     en       vss      vss   nmos_rvt  nfin=1
Nden_p    en_b     en       vdd      vdd   pmos_rvt  nfin=1
Ndv_s     dv_s     pbias    vdd      vdd   pmos_rvt  nfin=2 l=42n
Ndv_e     dv_n     en_b     dv_s     vdd   pmos_rvt  nfin=4    $ opens the line's branch in sleep; twice the source's fins keeps its drop small
Ndv_off   dv_n     en_b     vss      vss   nmos_rvt  nfin=1    $ holds the stopped line at ground
Npq_off   pbias_q  en       vdd      vdd   pmos_rvt  nfin=1    $ and the quarter line at vdd
Ndv_d     dv_n     dv_n     vss      vss   nmos_rvt  nfin=2 l=42n
Ndv_m     pbias_q  dv_n     vss      vss   nmos_rvt  nfin=2 l=42n
Ndv_p     pbias_q  pbias_q  vdd      vdd   pmos_rvt  nfin=8 l=42n

* ------------------------------------------------------------
* thermometer cells, 64 LSB each
* ------------------------------------------------------------
* 16 fins a cell at l=42n, about 2.6 uA a fin at tt
Nt0i_n    t0_b    t0       t0_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt0i_e    t0_n    en       vss      vss   nmos_rvt  nfin=2
Nt0i_p    t0_b    t0       vdd      vdd   pmos_rvt  nfin=1
Nt0i_q    t0_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt0_s     t0_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt0_w     out      t0_b     t0_d     vdd   pmos_slvt nfin=8
Nt1i_n    t1_b    t1       t1_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt1i_e    t1_n    en       vss      vss   nmos_rvt  nfin=2
Nt1i_p    t1_b    t1       vdd      vdd   pmos_rvt  nfin=1
Nt1i_q    t1_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt1_s     t1_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt1_w     out      t1_b     t1_d     vdd   pmos_slvt nfin=8
Nt2i_n    t2_b    t2       t2_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt2i_e    t2_n    en       vss      vss   nmos_rvt  nfin=2
Nt2i_p    t2_b    t2       vdd      vdd   pmos_rvt  nfin=1
Nt2i_q    t2_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt2_s     t2_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt2_w     out      t2_b     t2_d     vdd   pmos_slvt nfin=8
Nt3i_n    t3_b    t3       t3_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt3i_e    t3_n    en       vss      vss   nmos_rvt  nfin=2
Nt3i_p    t3_b    t3       vdd      vdd   pmos_rvt  nfin=1
Nt3i_q    t3_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt3_s     t3_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt3_w     out      t3_b     t3_d     vdd   pmos_slvt nfin=8
Nt4i_n    t4_b    t4       t4_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt4i_e    t4_n    en       vss      vss   nmos_rvt  nfin=2
Nt4i_p    t4_b    t4       vdd      vdd   pmos_rvt  nfin=1
Nt4i_q    t4_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt4_s     t4_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt4_w     out      t4_b     t4_d     vdd   pmos_slvt nfin=8
Nt5i_n    t5_b    t5       t5_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt5i_e    t5_n    en       vss      vss   nmos_rvt  nfin=2
Nt5i_p    t5_b    t5       vdd      vdd   pmos_rvt  nfin=1
Nt5i_q    t5_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt5_s     t5_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt5_w     out      t5_b     t5_d     vdd   pmos_slvt nfin=8
Nt6i_n    t6_b    t6       t6_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt6i_e    t6_n    en       vss      vss   nmos_rvt  nfin=2
Nt6i_p    t6_b    t6       vdd      vdd   pmos_rvt  nfin=1
Nt6i_q    t6_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt6_s     t6_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt6_w     out      t6_b     t6_d     vdd   pmos_slvt nfin=8
Nt7i_n    t7_b    t7       t7_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt7i_e    t7_n    en       vss      vss   nmos_rvt  nfin=2
Nt7i_p    t7_b    t7       vdd      vdd   pmos_rvt  nfin=1
Nt7i_q    t7_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt7_s     t7_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt7_w     out      t7_b     t7_d     vdd   pmos_slvt nfin=8
Nt8i_n    t8_b    t8       t8_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt8i_e    t8_n    en       vss      vss   nmos_rvt  nfin=2
Nt8i_p    t8_b    t8       vdd      vdd   pmos_rvt  nfin=1
Nt8i_q    t8_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt8_s     t8_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt8_w     out      t8_b     t8_d     vdd   pmos_slvt nfin=8
Nt9i_n    t9_b    t9       t9_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt9i_e    t9_n    en       vss      vss   nmos_rvt  nfin=2
Nt9i_p    t9_b    t9       vdd      vdd   pmos_rvt  nfin=1
Nt9i_q    t9_b    en       vdd      vdd   pmos_rvt  nfin=1
Nt9_s     t9_d     pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt9_w     out      t9_b     t9_d     vdd   pmos_slvt nfin=8
Nt10i_n    t10_b   t10      t10_n   vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt10i_e    t10_n   en       vss      vss   nmos_rvt  nfin=2
Nt10i_p    t10_b   t10      vdd      vdd   pmos_rvt  nfin=1
Nt10i_q    t10_b   en       vdd      vdd   pmos_rvt  nfin=1
Nt10_s    t10_d    pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt10_w    out      t10_b    t10_d    vdd   pmos_slvt nfin=8
Nt11i_n    t11_b   t11      t11_n   vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt11i_e    t11_n   en       vss      vss   nmos_rvt  nfin=2
Nt11i_p    t11_b   t11      vdd      vdd   pmos_rvt  nfin=1
Nt11i_q    t11_b   en       vdd      vdd   pmos_rvt  nfin=1
Nt11_s    t11_d    pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt11_w    out      t11_b    t11_d    vdd   pmos_slvt nfin=8
Nt12i_n    t12_b   t12      t12_n   vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt12i_e    t12_n   en       vss      vss   nmos_rvt  nfin=2
Nt12i_p    t12_b   t12      vdd      vdd   pmos_rvt  nfin=1
Nt12i_q    t12_b   en       vdd      vdd   pmos_rvt  nfin=1
Nt12_s    t12_d    pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt12_w    out      t12_b    t12_d    vdd   pmos_slvt nfin=8
Nt13i_n    t13_b   t13      t13_n   vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt13i_e    t13_n   en       vss      vss   nmos_rvt  nfin=2
Nt13i_p    t13_b   t13      vdd      vdd   pmos_rvt  nfin=1
Nt13i_q    t13_b   en       vdd      vdd   pmos_rvt  nfin=1
Nt13_s    t13_d    pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt13_w    out      t13_b    t13_d    vdd   pmos_slvt nfin=8
Nt14i_n    t14_b   t14      t14_n   vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nt14i_e    t14_n   en       vss      vss   nmos_rvt  nfin=2
Nt14i_p    t14_b   t14      vdd      vdd   pmos_rvt  nfin=1
Nt14i_q    t14_b   en       vdd      vdd   pmos_rvt  nfin=1
Nt14_s    t14_d    pbias    vdd      vdd   pmos_rvt  nfin=16 l=42n
Nt14_w    out      t14_b    t14_d    vdd   pmos_slvt nfin=8

* ------------------------------------------------------------
* binary cells, 32 down to 1 LSB
* ------------------------------------------------------------
* b5 to b2 on 8 to 1 fins of the main line, b1 and b0 on the quarter line
Nb5i_n    b5_b    b5       b5_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb5i_e    b5_n    en       vss      vss   nmos_rvt  nfin=2
Nb5i_p    b5_b    b5       vdd      vdd   pmos_rvt  nfin=1
Nb5i_q    b5_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb5_s     b5_d     pbias    vdd      vdd   pmos_rvt  nfin=8 l=42n
Nb5_w     out      b5_b     b5_d     vdd   pmos_slvt nfin=4
Nb4i_n    b4_b    b4       b4_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb4i_e    b4_n    en       vss      vss   nmos_rvt  nfin=2
Nb4i_p    b4_b    b4       vdd      vdd   pmos_rvt  nfin=1
Nb4i_q    b4_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb4_s     b4_d     pbias    vdd      vdd   pmos_rvt  nfin=4 l=42n
Nb4_w     out      b4_b     b4_d     vdd   pmos_slvt nfin=2
Nb3i_n    b3_b    b3       b3_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb3i_e    b3_n    en       vss      vss   nmos_rvt  nfin=2
Nb3i_p    b3_b    b3       vdd      vdd   pmos_rvt  nfin=1
Nb3i_q    b3_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb3_s     b3_d     pbias    vdd      vdd   pmos_rvt  nfin=2 l=42n
Nb3_w     out      b3_b     b3_d     vdd   pmos_slvt nfin=1
Nb2i_n    b2_b    b2       b2_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb2i_e    b2_n    en       vss      vss   nmos_rvt  nfin=2
Nb2i_p    b2_b    b2       vdd      vdd   pmos_rvt  nfin=1
Nb2i_q    b2_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb2_s     b2_d     pbias    vdd      vdd   pmos_rvt  nfin=1 l=42n
Nb2_w     out      b2_b     b2_d     vdd   pmos_slvt nfin=1
Nb1i_n    b1_b    b1       b1_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb1i_e    b1_n    en       vss      vss   nmos_rvt  nfin=2
Nb1i_p    b1_b    b1       vdd      vdd   pmos_rvt  nfin=1
Nb1i_q    b1_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb1_s     b1_d     pbias_q  vdd      vdd   pmos_rvt  nfin=2 l=42n
Nb1_w     out      b1_b     b1_d     vdd   pmos_slvt nfin=1
Nb0i_n    b0_b    b0       b0_n    vss   nmos_rvt  nfin=2    $ series pair at twice a plain inverter's fin
Nb0i_e    b0_n    en       vss      vss   nmos_rvt  nfin=2
Nb0i_p    b0_b    b0       vdd      vdd   pmos_rvt  nfin=1
Nb0i_q    b0_b    en       vdd      vdd   pmos_rvt  nfin=1
Nb0_s     b0_d     pbias_q  vdd      vdd   pmos_rvt  nfin=1 l=42n
Nb0_w     out      b0_b     b0_d     vdd   pmos_slvt nfin=1

* ------------------------------------------------------------
* wire loads
* ------------------------------------------------------------
Cw_dv_n     dv_n     vss {0.15f*wscale}
Cw_dv_s     dv_s     vss {0.15f*wscale}
Cw_en_b     en_b     vss {0.15f*wscale}
Cw_t0_n    t0_n    vss {0.15f*wscale}
Cw_t1_n    t1_n    vss {0.15f*wscale}
Cw_t2_n    t2_n    vss {0.15f*wscale}
Cw_t3_n    t3_n    vss {0.15f*wscale}
Cw_t4_n    t4_n    vss {0.15f*wscale}
Cw_t5_n    t5_n    vss {0.15f*wscale}
Cw_t6_n    t6_n    vss {0.15f*wscale}
Cw_t7_n    t7_n    vss {0.15f*wscale}
Cw_t8_n    t8_n    vss {0.15f*wscale}
Cw_t9_n    t9_n    vss {0.15f*wscale}
Cw_t10_n   t10_n   vss {0.15f*wscale}
Cw_t11_n   t11_n   vss {0.15f*wscale}
Cw_t12_n   t12_n   vss {0.15f*wscale}
Cw_t13_n   t13_n   vss {0.15f*wscale}
Cw_t14_n   t14_n   vss {0.15f*wscale}
Cw_b5_n    b5_n    vss {0.15f*wscale}
Cw_b4_n    b4_n    vss {0.15f*wscale}
Cw_b3_n    b3_n    vss {0.15f*wscale}
Cw_b2_n    b2_n    vss {0.15f*wscale}
Cw_b1_n    b1_n    vss {0.15f*wscale}
Cw_b0_n    b0_n    vss {0.15f*wscale}
Cw_pbias_q  pbias_q  vss {0.15f*wscale}
Cw_t0_b     t0_b     vss {0.15f*wscale}
Cw_t0_d     t0_d     vss {0.15f*wscale}
Cw_t1_b     t1_b     vss {0.15f*wscale}
Cw_t1_d     t1_d     vss {0.15f*wscale}
Cw_t2_b     t2_b     vss {0.15f*wscale}
Cw_t2_d     t2_d     vss {0.15f*wscale}
Cw_t3_b     t3_b     vss {0.15f*wscale}
Cw_t3_d     t3_d     vss {0.15f*wscale}
Cw_t4_b     t4_b     vss {0.15f*wscale}
Cw_t4_d     t4_d     vss {0.15f*wscale}
Cw_t5_b     t5_b     vss {0.15f*wscale}
Cw_t5_d     t5_d     vss {0.15f*wscale}
Cw_t6_b     t6_b     vss {0.15f*wscale}
Cw_t6_d     t6_d     vss {0.15f*wscale}
Cw_t7_b     t7_b     vss {0.15f*wscale}
Cw_t7_d     t7_d     vss {0.15f*wscale}
Cw_t8_b     t8_b     vss {0.15f*wscale}
Cw_t8_d     t8_d     vss {0.15f*wscale}
Cw_t9_b     t9_b     vss {0.15f*wscale}
Cw_t9_d     t9_d     vss {0.15f*wscale}
Cw_t10_b    t10_b    vss {0.15f*wscale}
Cw_t10_d    t10_d    vss {0.15f*wscale}
Cw_t11_b    t11_b    vss {0.15f*wscale}
Cw_t11_d    t11_d    vss {0.15f*wscale}
Cw_t12_b    t12_b    vss {0.15f*wscale}
Cw_t12_d    t12_d    vss {0.15f*wscale}
Cw_t13_b    t13_b    vss {0.15f*wscale}
Cw_t13_d    t13_d    vss {0.15f*wscale}
Cw_t14_b    t14_b    vss {0.15f*wscale}
Cw_t14_d    t14_d    vss {0.15f*wscale}
Cw_b0_b     b0_b     vss {0.15f*wscale}
Cw_b0_d     b0_d     vss {0.15f*wscale}
Cw_b1_b     b1_b     vss {0.15f*wscale}
Cw_b1_d     b1_d     vss {0.15f*wscale}
Cw_b2_b     b2_b     vss {0.15f*wscale}
Cw_b2_d     b2_d     vss {0.15f*wscale}
Cw_b3_b     b3_b     vss {0.15f*wscale}
Cw_b3_d     b3_d     vss {0.15f*wscale}
Cw_b4_b     b4_b     vss {0.15f*wscale}
Cw_b4_d     b4_d     vss {0.15f*wscale}
Cw_b5_b     b5_b     vss {0.15f*wscale}
Cw_b5_d     b5_d     vss {0.15f*wscale}
.ends fine_dac
