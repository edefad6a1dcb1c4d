* ------------------------------------------------------------
* interpolator.sp: quadrant select and 16-unit phase mixer
* ------------------------------------------------------------

* ------------------------------------------------------------
* helpers
* ------------------------------------------------------------
.subckt interpolator_inv vdd vss in out
Nn      out     in      vss     vss     nmos_rvt nfin=1
Np      out     in      vdd     vdd     pmos_rvt nfin=1
.ends interpolator_inv

* tri-state inverter, enable devices on the output side
.subckt interpolator_tri vdd vss in en enb out
Nnd     nlow    in      vss     vss     nmos_rvt nfin=2
Nne     out     en      nlow    vss     nmos_rvt nfin=2
Npe     out     enb     phigh   vdd     pmos_rvt nfin=2
Npd     phigh   in      vdd     vdd     pmos_rvt nfin=2
Cw_nlow  nlow   vss     {0.15f*wscale}
Cw_phigh phigh  vss     {0.15f*wscale}
.ends interpolator_tri

* static master-slave flop on the rising clock edge, q follows d
.subckt interpolator_flop vdd vss d clk clkb q qb

* master, open while clk is low
Nm1     d       clkb    master  vss     nmos_rvt nfin=1
Npm1    d       clk     master  vdd     pmos_rvt nfin=1
Nmi     masterb master  vss     vss     nmos_rvt nfin=1
Npmi    masterb master  vdd     vdd     pmos_rvt nfin=1
Nmf1    mfn     masterb vss     vss     nmos_rvt nfin=1
Nmf2    master  clk     mfn     vss     nmos_rvt nfin=1
Npmf2   master  clkb    mfp     vdd     pmos_rvt nfin=1
Npmf1   mfp     masterb vdd     vdd     pmos_rvt nfin=1

* slave, open while clk is high
Ns1     masterb clk     slave   vss     nmos_rvt nfin=1
Nps1    masterb clkb    slave   vdd     pmos_rvt nfin=1
Nsi     slaveb  slave   vss     vss     nmos_rvt nfin=1
Npsi    slaveb  slave   vdd     vdd     pmos_rvt nfin=1
Nsf1    sfn     slaveb  vss     vss     nmos_rvt nfin=1
Nsf2    slave   clkb    sfn     vss     nmos_rvt nfin=1
Npsf2   slave   clk     sfp     vdd     pmos_rvt nfin=1
Npsf1   sfp     slaveb  vdd     vdd     pmos_rvt nfin=1

* outputs
Nqo     q       slave   vss     vss     nmos_rvt nfin=1
Npqo    q       slave   vdd     vdd     pmos_rvt nfin=1
Nqbo    qb      q       vss     vss     nmos_rvt nfin=1
Npqbo   qb      q       vdd     vdd     pmos_rvt nfin=1

Cw_master  master  vss {0.15f*wscale}
Cw_masterb masterb vss {0.15f*wscale}
Cw_mfn     mfn     vss {0.15f*wscale}
Cw_mfp     mfp     vss {0.15f*wscale}
Cw_slave   slave   vss {0.15f*wscale}
Cw_slaveb  slaveb  vss {0.15f*wscale}
Cw_sfn     sfn     vss {0.15f*wscale}
Cw_sfp     sfp     vss {0.15f*wscale}
.ends interpolator_flop

* static latch, open while en is high
.subckt interpolator_latch vdd vss d en enb q qb
Nt1     d       en      hold    vss     nmos_rvt nfin=1
Npt1    d       enb     hold    vdd     pmos_rvt nfin=1
Nhi     qb      hold    vss     vss     nmos_rvt nfin=1
Nphi    qb      hold    vdd     vdd     pmos_rvt nfin=1
Nf1     fn      qb      vss     vss     nmos_rvt nfin=1
Nf2     hold    enb     fn      vss     nmos_rvt nfin=1
Npf2    hold    en      fp      vdd     pmos_rvt nfin=1
Npf1    fp      qb      vdd     vdd     pmos_rvt nfin=1
Nqo     q       qb      vss     vss     nmos_rvt nfin=1
Npqo    q       qb      vdd     vdd     pmos_rvt nfin=1
Cw_hold hold    vss {0.15f*wscale}
Cw_fn   fn      vss {0.15f*wscale}
Cw_fp   fp      vss {0.15f*wscale}
.ends interpolator_latch

* ------------------------------------------------------------
* interpolator
* ------------------------------------------------------------
.subckt interpolator vdd vss x0 x1 x2 x3 x4 x5 q0 q1 w0 w1 w2 w3 out

* code inputs
Xiq0    vdd vss q0 q0i interpolator_inv
Xiq1    vdd vss q1 q1i interpolator_inv
Xiw0    vdd vss w0 w0i interpolator_inv
Xiw1    vdd vss w1 w1i interpolator_inv
Xiw2    vdd vss w2 w2i interpolator_inv
Xiw3    vdd vss w3 w3i interpolator_inv

* code latch on the rising edge of x5
Xck1    vdd vss x5   clkb interpolator_inv
Xck2    vdd vss clkb clk  interpolator_inv
Xfq0    vdd vss q0i clk clkb q0f q0fb interpolator_flop
Xfq1    vdd vss q1i clk clkb q1f q1fb interpolator_flop
Xfw0    vdd vss w0i clk clkb w0f w0fb interpolator_flop
Xfw1    vdd vss w1i clk clkb w1f w1fb interpolator_flop
Xfw2    vdd vss w2i clk clkb w2f w2fb interpolator_flop
Xfw3    vdd vss w3i clk clkb w3f w3fb interpolator_flop

* code hold while x4 is high
* The edge can still be forming at x5 (290 ps fixed delay at ss), so the
* mixer takes the new code only once x4 has fallen and every input is low.
Xhx0    vdd vss x0 hx0  interpolator_inv    $ equal load on x0 to x3
Xhx1    vdd vss x1 hx1  interpolator_inv
Xhx2    vdd vss x2 hx2  interpolator_inv
Xhx3    vdd vss x3 hx3  interpolator_inv
Xhx4    vdd vss x4 open interpolator_inv
Xhx5    vdd vss open shut interpolator_inv
Xlq0    vdd vss q0f open shut q0b q0l interpolator_latch
Xlq1    vdd vss q1f open shut q1b q1l interpolator_latch
Xlw0    vdd vss w0f open shut w0b w0l interpolator_latch
Xlw1    vdd vss w1f open shut w1b w1l interpolator_latch
Xlw2    vdd vss w2f open shut w2b w2l interpolator_latch
Xlw3    vdd vss w3f open shut w3b w3l interpolator_latch

* quadrant decode, one-hot s0..s3 and complements
Nd0a    s0      q1l     vss     vss     nmos_rvt nfin=1
Nd0b    s0      q0l     vss     vss     nmos_rvt nfin=1
Npd0a   d0p     q1l     vdd     vdd     pmos_rvt nfin=2
Npd0b   s0      q0l     d0p     vdd     pmos_rvt nfin=2
Nd1a    s1      q1l     vss     vss     nmos_rvt nfin=1
Nd1b    s1      q0b     vss     vss     nmos_rvt nfin=1
Npd1a   d1p     q1l     vdd     vdd     pmos_rvt nfin=2
Npd1b   s1      q0b     d1p     vdd     pmos_rvt nfin=2
Nd2a    s2      q1b     vss     vss     nmos_rvt nfin=1
Nd2b    s2      q0l     vss     vss     nmos_rvt nfin=1
Npd2a   d2p     q1b     vdd     vdd     pmos_rvt nfin=2
Npd2b   s2      q0l     d2p     vdd     pmos_rvt nfin=2
Nd3a    s3      q1b     vss     vss     nmos_rvt nfin=1
Nd3b    s3      q0b     vss     vss     nmos_rvt nfin=1
Npd3a   d3p     q1b     vdd     vdd     pmos_rvt nfin=2
Npd3b   s3      q0b     d3p     vdd     pmos_rvt nfin=2
Xsb0    vdd vss s0 s0b interpolator_inv
Xsb1    vdd vss s1 s1b interpolator_inv
Xsb2    vdd vss s2 s2b interpolator_inv
Xsb3    vdd vss s3 s3b interpolator_inv

* pair select: slot j of mux a takes x(j), slot j of mux b takes x(j+1)
* Both muxes use the same slot for a quadrant and every x drives two slots
* (dummies on x0 and x4), so the a and b paths match in delay and load.
Xma0    vdd vss x0 s0  s0b  an interpolator_tri
Xma1    vdd vss x1 s1  s1b  an interpolator_tri
Xma2    vdd vss x2 s2  s2b  an interpolator_tri
Xma3    vdd vss x3 s3  s3b  an interpolator_tri
Xmb0    vdd vss x1 s0  s0b  bn interpolator_tri
Xmb1    vdd vss x2 s1  s1b  bn interpolator_tri
Xmb2    vdd vss x3 s2  s2b  bn interpolator_tri
Xmb3    vdd vss x4 s3  s3b  bn interpolator_tri
Xmd0    vdd vss x0 vss vdd  vss interpolator_tri
Xmd4    vdd vss x4 vss vdd  vss interpolator_tri
Nad     a       an      vss     vss     nmos_rvt nfin=4
Npad    a       an      vdd     vdd     pmos_rvt nfin=8         $ rising a is the timed edge
Nbd     b       bn      vss     vss     nmos_rvt nfin=4
Npbd    b       bn      vdd     vdd     pmos_rvt nfin=8

* mixer: 16 pull-down units on one node
* Units are tri-stated pull-downs (select device on the mix side) with one
* pull-up on a, so nothing fights the units while the edge forms. The
* node integrates (16-w) unit currents from a and w from b; it must cross the
* restorer's threshold after b has risen (T/4 = 89 ps at 2.8 GHz, ff), which
* sets Cmix. Long units keep the current low and nearly constant.
Nu0s    mix     vdd     u0      vss     nmos_rvt nfin=1 l=42n   $ base unit, always on a
Nu0d    u0      a       vss     vss     nmos_rvt nfin=1 l=42n
Nv0s    mix     vss     v0      vss     nmos_rvt nfin=1 l=42n   $ dummy on b, never on
Nv0d    v0      b       vss     vss     nmos_rvt nfin=1 l=42n
Nua1s   mix     w0b     ua1     vss     nmos_rvt nfin=1 l=42n
Nua1d   ua1     a       vss     vss     nmos_rvt nfin=1 l=42n
Nub1s   mix     w0l     ub1     vss     nmos_rvt nfin=1 l=42n
Nub1d   ub1     b       vss     vss     nmos_rvt nfin=1 l=42n
Nua2s   mix     w1b     ua2     vss     nmos_rvt nfin=2 l=42n
Nua2d   ua2     a       vss     vss     nmos_rvt nfin=2 l=42n
Nub2s   mix     w1l     ub2     vss     nmos_rvt nfin=2 l=42n
Nub2d   ub2     b       vss     vss     nmos_rvt nfin=2 l=42n
Nua4s   mix     w2b     ua4     vss     nmos_rvt nfin=4 l=42n
Nua4d   ua4     a       vss     vss     nmos_rvt nfin=4 l=42n
Nub4s   mix     w2l     ub4     vss     nmos_rvt nfin=4 l=42n
Nub4d   ub4     b       vss     vss     nmos_rvt nfin=4 l=42n
Nua8s   mix     w3b     ua8     vss     nmos_rvt nfin=8 l=42n
Nua8d   ua8     a       vss     vss     nmos_rvt nfin=8 l=42n
Nub8s   mix     w3l     ub8     vss     nmos_rvt nfin=8 l=42n
Nub8d   ub8     b       vss     vss     nmos_rvt nfin=8 l=42n
Npua    mix     a       vdd     vdd     pmos_rvt nfin=16        $ restores mix before the next edge at ss
Npub    vdd     b       vdd     vdd     pmos_rvt nfin=16        $ dummy, equal load on a and b
Cmix    mix     vss     {60f*cscale}

* restoring stage
Nr1     r1      mix     vss     vss     nmos_rvt nfin=1
Npr1    r1      mix     vdd     vdd     pmos_rvt nfin=1
Nr2     r2      r1      vss     vss     nmos_rvt nfin=2
Npr2    r2      r1      vdd     vdd     pmos_rvt nfin=2
Nr3     out     r2      vss     vss     nmos_rvt nfin=4
Npr3    out     r2      vdd     vdd     pmos_rvt nfin=4

* wire loads
Cw_q0i   q0i  vss {0.15f*wscale}
Cw_q1i   q1i  vss {0.15f*wscale}
Cw_w0i   w0i  vss {0.15f*wscale}
Cw_w1i   w1i  vss {0.15f*wscale}
Cw_w2i   w2i  vss {0.15f*wscale}
Cw_w3i   w3i  vss {0.15f*wscale}
Cw_clk   clk  vss {0.15f*wscale}
Cw_clkb  clkb vss {0.15f*wscale}
Cw_q0f    q0f   vss {0.15f*wscale}
Cw_q0fb   q0fb  vss {0.15f*wscale}
Cw_q1f    q1f   vss {0.15f*wscale}
Cw_q1fb   q1fb  vss {0.15f*wscale}
Cw_w0f    w0f   vss {0.15f*wscale}
Cw_w0fb   w0fb  vss {0.15f*wscale}
Cw_w1f    w1f   vss {0.15f*wscale}
Cw_w1fb   w1fb  vss {0.15f*wscale}
Cw_w2f    w2f   vss {0.15f*wscale}
Cw_w2fb   w2fb  vss {0.15f*wscale}
Cw_w3f    w3f   vss {0.15f*wscale}
Cw_w3fb   w3fb  vss {0.15f*wscale}
Cw_hx0    hx0   vss {0.15f*wscale}
Cw_hx1    hx1   vss {0.15f*wscale}
Cw_hx2    hx2   vss {0.15f*wscale}
Cw_hx3    hx3   vss {0.15f*wscale}
Cw_open   open  vss {0.15f*wscale}
Cw_shut   shut  vss {0.15f*wscale}
Cw_q0l   q0l  vss {0.15f*wscale}
Cw_q0b   q0b  vss {0.15f*wscale}
Cw_q1l   q1l  vss {0.15f*wscale}
Cw_q1b   q1b  vss {0.15f*wscale}
Cw_w0l   w0l  vss {0.15f*wscale}
Cw_w0b   w0b  vss {0.15f*wscale}
Cw_w1l   w1l  vss {0.15f*wscale}
Cw_w1b   w1b  vss {0.15f*wscale}
Cw_w2l   w2l  vss {0.15f*wscale}
Cw_w2b   w2b  vss {0.15f*wscale}
Cw_w3l   w3l  vss {0.15f*wscale}
Cw_w3b   w3b  vss {0.15f*wscale}
Cw_d0p   d0p  vss {0.15f*wscale}
Cw_d1p   d1p  vss {0.15f*wscale}
Cw_d2p   d2p  vss {0.15f*wscale}
Cw_d3p   d3p  vss {0.15f*wscale}
Cw_s0    s0   vss {0.15f*wscale}
Cw_s1    s1   vss {0.15f*wscale}
Cw_s2    s2   vss {0.15f*wscale}
Cw_s3    s3   vss {0.15f*wscale}
Cw_s0b   s0b  vss {0.15f*wscale}
Cw_s1b   s1b  vss {0.15f*wscale}
Cw_s2b   s2b  vss {0.15f*wscale}
Cw_s3b   s3b  vss {0.15f*wscale}
Cw_an    an   vss {0.15f*wscale}
Cw_bn    bn   vss {0.15f*wscale}
Cw_a     a    vss {0.15f*wscale}
Cw_b     b    vss {0.15f*wscale}
Cw_u0    u0   vss {0.15f*wscale}
Cw_v0    v0   vss {0.15f*wscale}
Cw_ua1   ua1  vss {0.15f*wscale}
Cw_ub1   ub1  vss {0.15f*wscale}
Cw_ua2   ua2  vss {0.15f*wscale}
Cw_ub2   ub2  vss {0.15f*wscale}
Cw_ua4   ua4  vss {0.15f*wscale}
Cw_ub4   ub4  vss {0.15f*wscale}
Cw_ua8   ua8  vss {0.15f*wscale}
Cw_ub8   ub8  vss {0.15f*wscale}
Cw_mix   mix  vss {0.15f*wscale}
Cw_r1    r1   vss {0.15f*wscale}
Cw_r2    r2   vss {0.15f*wscale}
.ends interpolator
