* ------------------------------------------------------------
* retimer.sp: divider edge retimed onto four quadrature clocks
* ------------------------------------------------------------

* ------------------------------------------------------------
* helpers
* ------------------------------------------------------------
.subckt retimer_inv vdd vss a y f=1
Nn      y       a       vss     vss     nmos_rvt nfin={f}
Np      y       a       vdd     vdd     pmos_rvt nfin={f}
.ends retimer_inv

* TSPC flop on the rising edge, q = d AND rstb
.subckt retimer_flop vdd vss ck d rstb q

* first stage, clocked device next to x
Npx1    px      d       vdd     vdd     pmos_rvt nfin=2
Npx2    px      rstb    vdd     vdd     pmos_rvt nfin=2
Npx3    x       ck      px      vdd     pmos_rvt nfin=2
Nnx1    x       d       nx      vss     nmos_rvt nfin=2
Nnx2    nx      rstb    vss     vss     nmos_rvt nfin=2

* precharged stage
Npy     y       ck      vdd     vdd     pmos_rvt nfin=2
Nny     y       x       ny      vss     nmos_rvt nfin=4    $ discharges y before qb sags
Nnyc    ny      ck      vss     vss     nmos_rvt nfin=4

* output stage, keeper on only while ck is low
Npq     qb      y       vdd     vdd     pmos_rvt nfin=2
Nnq     qb      y       nq      vss     nmos_rvt nfin=3
Nnqc    nq      ck      vss     vss     nmos_rvt nfin=3
Npk1    pk      q       vdd     vdd     pmos_rvt nfin=1
Npk2    qb      ck      pk      vdd     pmos_rvt nfin=1
Nno     q       qb      vss     vss     nmos_rvt nfin=3    $ 1.5 fF load plus the next flop
Npo     q       qb      vdd     vdd     pmos_rvt nfin=3

Cw_px   px      vss     {0.15f*wscale}
Cw_x    x       vss     {0.15f*wscale}
Cw_nx   nx      vss     {0.15f*wscale}
Cw_y    y       vss     {0.15f*wscale}
Cw_ny   ny      vss     {0.15f*wscale}
Cw_qb   qb      vss     {0.15f*wscale}
Cw_nq   nq      vss     {0.15f*wscale}
Cw_pk   pk      vss     {0.15f*wscale}

* diffusion, 0.04 fF a fin of drain or source
* The models carry no junction or fringe capacitance; a region shared by two
* devices counts once.
Cd_px   px      vss     0.16f    $ 4 fins, two drains and the clocked device's source
Cd_x    x       vss     0.16f    $ 4 fins
Cd_nx   nx      vss     0.08f    $ 2 fins, shared
Cd_y    y       vss     0.24f    $ 6 fins
Cd_ny   ny      vss     0.16f    $ 4 fins, shared
Cd_qb   qb      vss     0.24f    $ 6 fins
Cd_nq   nq      vss     0.12f    $ 3 fins, shared
Cd_pk   pk      vss     0.04f    $ 1 fin, shared
.ends retimer_flop

* ------------------------------------------------------------
* retimer
* ------------------------------------------------------------
* No flop samples a signal launched less than half a period earlier, the divider's
* own output included. x0..x4 each drive one flop input besides their pin (x3 a
* dummy's), and every phase clocks three flops, so the ring sets the spacing.
.subckt retimer vdd vss rst in c0 c90 c180 c270 x0 x1 x2 x3 x4 x5

* reset input
Xirst   vdd vss rst     rstb    retimer_inv

* first hop, half a period after the divider's launch
Xa      vdd vss c180 in   rstb a    retimer_flop

* outputs
Xx0     vdd vss c0   a    rstb x0   retimer_flop
Xx1     vdd vss c90  a    rstb x1   retimer_flop
Xx2     vdd vss c180 x0   rstb x2   retimer_flop
Xx3     vdd vss c270 x1   rstb x3   retimer_flop
Xx4     vdd vss c0   x2   rstb x4   retimer_flop
Xx5     vdd vss c180 x4   rstb x5   retimer_flop

* clock load dummies, three flops on every phase
Xd0     vdd vss c0   vss  rstb d0   retimer_flop
Xd1     vdd vss c90  vss  rstb d1   retimer_flop
Xd2     vdd vss c90  vss  rstb d2   retimer_flop
Xd3     vdd vss c270 x3   rstb d3   retimer_flop
Xd4     vdd vss c270 vss  rstb d4   retimer_flop

Cw_rstb rstb    vss     {0.15f*wscale}
Cw_a    a       vss     {0.15f*wscale}
Cw_d0   d0      vss     {0.15f*wscale}
Cw_d1   d1      vss     {0.15f*wscale}
Cw_d2   d2      vss     {0.15f*wscale}
Cw_d3   d3      vss     {0.15f*wscale}
Cw_d4   d4      vss     {0.15f*wscale}
.ends retimer
