* ------------------------------------------------------------
* divider.sp: TSPC 2/3 chain, moduli 8 to 31
* ------------------------------------------------------------

* ------------------------------------------------------------
* helpers
* ------------------------------------------------------------
.subckt divider_inv vdd vss a y f=1
Nn      y       a       vss     vss     nmos_rvt nfin={f}
Np      y       a       vdd     vdd     pmos_rvt nfin={f}
.ends divider_inv

* TSPC back end, q = NOT x taken at the rising edge, reset to 0
* While ck is high, y holds the value being taken, so y AND ck marks the edge that sets q.
* The reset device sits at the bottom of the qb stack so that it also holds qb
* while the clock is running; the release must come while ck is low.
.subckt divider_back vdd vss ck x rstn q qb y f=1
Npy     y       ck      vdd     vdd     pmos_rvt nfin={f}
Nny     y       x       ny      vss     nmos_rvt nfin={2*f}    $ discharges y before qb sags
Nnyc    ny      ck      vss     vss     nmos_rvt nfin={2*f}
Npq     qb      y       vdd     vdd     pmos_rvt nfin={f}
Nnq     qb      y       nq1     vss     nmos_rvt nfin={f}
Nnqc    nq1     ck      nq2     vss     nmos_rvt nfin={f}
Nnqr    nq2     rstn    vss     vss     nmos_rvt nfin={2*f}
Npqr    qb      rstn    vdd     vdd     pmos_rvt nfin=1
Nno     q       qb      vss     vss     nmos_rvt nfin={f}
Npo     q       qb      vdd     vdd     pmos_rvt nfin={f}
Npk1    pk      q       vdd     vdd     pmos_rvt nfin=1    $ keeper, on only while ck is low: qb shares charge with nq1 when y precharges
Npk2    qb      ck      pk      vdd     pmos_rvt nfin=1
Cw_pk   pk      vss     {0.15f*wscale}
Cw_ny   ny      vss     {0.15f*wscale}
Cw_nq1  nq1     vss     {0.15f*wscale}
Cw_nq2  nq2     vss     {0.15f*wscale}
.ends divider_back

* TSPC back end, reset to 1
.subckt divider_back1 vdd vss ck x rst q qb y f=1
Npy     y       ck      vdd     vdd     pmos_rvt nfin={f}
Nny     y       x       ny      vss     nmos_rvt nfin={2*f}
Nnyc    ny      ck      vss     vss     nmos_rvt nfin={2*f}
Npqr    pq      rst     vdd     vdd     pmos_rvt nfin={2*f}
Npq     qb      y       pq      vdd     pmos_rvt nfin={2*f}
Nnq     qb      y       nq1     vss     nmos_rvt nfin={f}
Nnqc    nq1     ck      vss     vss     nmos_rvt nfin={f}
Nnqr    qb      rst     vss     vss     nmos_rvt nfin=1
Nno     q       qb      vss     vss     nmos_rvt nfin={f}
Npo     q       qb      vdd     vdd     pmos_rvt nfin={f}
Npk1    pk      q       vdd     vdd     pmos_rvt nfin=1
Npk2    qb      ck      pk      vdd     pmos_rvt nfin=1
Cw_pk   pk      vss     {0.15f*wscale}
Cw_ny   ny      vss     {0.15f*wscale}
Cw_pq   pq      vss     {0.15f*wscale}
Cw_nq1  nq1     vss     {0.15f*wscale}
.ends divider_back1

* plain TSPC flop, reset to 0
.subckt divider_dff vdd vss ck d rstn q qb f=1
Npx1    px      d       vdd     vdd     pmos_rvt nfin={f}
Npx2    x       ck      px      vdd     pmos_rvt nfin={f}
Nnx     x       d       vss     vss     nmos_rvt nfin={f}
Xback   vdd vss ck x rstn q qb y divider_back f={f}
Cw_y    y       vss     {0.15f*wscale}
Cw_px   px      vss     {0.15f*wscale}
Cw_x    x       vss     {0.15f*wscale}
.ends divider_dff

* ------------------------------------------------------------
* 2/3 cell: fo = fin/2, or fin/3 once a cycle when modin and p
* ------------------------------------------------------------
* Flop q: d = NOT(q OR mo AND p), flop mo: d = q AND modin. Both reset to 0.
* pb is the programming bit already inverted by the input inverter.
.subckt divider_cell vdd vss fin pb modin rstn fo mo f=1

* toggle flop with swallow
Npa1    xa      fin     pa1     vdd     pmos_rvt nfin={2*f}    $ clocked device next to xa, no charge sharing onto it
Npa2    pa1     qb      vdd     vdd     pmos_rvt nfin={2*f}
Npa3    pa2     mob     vdd     vdd     pmos_rvt nfin={2*f}
Npa4    pa1     pb      pa2     vdd     pmos_rvt nfin={2*f}
Nna1    xa      qb      na1     vss     nmos_rvt nfin={2*f}
Nna2    na1     mob     vss     vss     nmos_rvt nfin={2*f}
Nna3    na1     pb      vss     vss     nmos_rvt nfin={2*f}
Xq      vdd vss fin xa rstn fo qb ya divider_back f={f}

* end-of-cycle flop
Npb1    xb      fin     pb1     vdd     pmos_rvt nfin={2*f}
Npb2    pb1     fo      vdd     vdd     pmos_rvt nfin={f}
Npb3    pb1     modin   vdd     vdd     pmos_rvt nfin={f}
Nnb1    xb      fo      nb1     vss     nmos_rvt nfin={f}
Nnb2    nb1     modin   vss     vss     nmos_rvt nfin={f}
Xmo     vdd vss fin xb rstn mo mob yb divider_back f={f}

Cw_pa1  pa1     vss     {0.15f*wscale}
Cw_pa2  pa2     vss     {0.15f*wscale}
Cw_xa   xa      vss     {0.15f*wscale}
Cw_ya   ya      vss     {0.15f*wscale}
Cw_na1  na1     vss     {0.15f*wscale}
Cw_qb   qb      vss     {0.15f*wscale}
Cw_pb1  pb1     vss     {0.15f*wscale}
Cw_xb   xb      vss     {0.15f*wscale}
Cw_nb1  nb1     vss     {0.15f*wscale}
Cw_mob  mob     vss     {0.15f*wscale}
Cw_yb   yb      vss     {0.15f*wscale}
.ends divider_cell

* last cell, taken out of the chain when m4 is low
* With m4 low it is held at fo = 0, mo = 1, the state the full chain has at the end
* of a cycle, so a change of m4 at a cycle boundary needs no resynchronisation.
* Flop q resets to 1, so the first cycle after reset is the same in both ranges.
.subckt divider_cellx vdd vss fin pb m4 m4b rst rstn fo mo f=1

* toggle flop with swallow and hold
Npa1    xa      fin     pa1     vdd     pmos_rvt nfin={2*f}
Npa2    pa1     qb      vdd     vdd     pmos_rvt nfin={2*f}
Npa3    pa2     mob     vdd     vdd     pmos_rvt nfin={2*f}
Npa4    pa1     pb      pa2     vdd     pmos_rvt nfin={2*f}
Npa5    pa1     m4      vdd     vdd     pmos_rvt nfin={2*f}
Nna1    xa      qb      na1     vss     nmos_rvt nfin={3*f}
Nna2    na1     mob     na2     vss     nmos_rvt nfin={3*f}
Nna3    na1     pb      na2     vss     nmos_rvt nfin={3*f}
Nna4    na2     m4      vss     vss     nmos_rvt nfin={3*f}
Xq      vdd vss fin xa rst fo qb ya divider_back1 f={f}

* end-of-cycle flop, d = q OR NOT m4
Npb1    xb      fin     pb1     vdd     pmos_rvt nfin={3*f}
Npb2    pb1     fo      pb2     vdd     pmos_rvt nfin={3*f}
Npb3    pb2     m4b     vdd     vdd     pmos_rvt nfin={3*f}
Nnb1    xb      fo      vss     vss     nmos_rvt nfin={f}
Nnb2    xb      m4b     vss     vss     nmos_rvt nfin={f}
Xmo     vdd vss fin xb rstn mo mob yb divider_back f={f}

Cw_pa1  pa1     vss     {0.15f*wscale}
Cw_pa2  pa2     vss     {0.15f*wscale}
Cw_xa   xa      vss     {0.15f*wscale}
Cw_ya   ya      vss     {0.15f*wscale}
Cw_na1  na1     vss     {0.15f*wscale}
Cw_na2  na2     vss     {0.15f*wscale}
Cw_qb   qb      vss     {0.15f*wscale}
Cw_pb1  pb1     vss     {0.15f*wscale}
Cw_pb2  pb2     vss     {0.15f*wscale}
Cw_xb   xb      vss     {0.15f*wscale}
Cw_mob  mob     vss     {0.15f*wscale}
Cw_yb   yb      vss     {0.15f*wscale}
.ends divider_cellx

* ------------------------------------------------------------
* divider
* ------------------------------------------------------------
.subckt divider vdd vss clk rst m0 m1 m2 m3 m4 out

* input inverters
Xim0    vdd vss m0      m0b     divider_inv
Xim1    vdd vss m1      m1b     divider_inv
Xim2    vdd vss m2      m2b     divider_inv
Xim3    vdd vss m3      m3b     divider_inv
Xim4    vdd vss m4      m4b     divider_inv
Xirst   vdd vss rst     rstb    divider_inv
Xm4     vdd vss m4b     m4t     divider_inv

* reset synchroniser, released on the falling clock edge
* Every reset flop lets go while its clock is low, so no dynamic node holds a
* value from inside the reset.
Xclkb   vdd vss clk     clkb    divider_inv
Xrs1    vdd vss clk  rstb vdd   rs1  rs1b  divider_dff
Xrs2    vdd vss clkb rs1  vdd   rstn rsth  divider_dff

* chain
Xc0     vdd vss clk  m0b mo1  rstn fo0 mo0 divider_cell f=2    $ toggles at the full clock, up to 9.2 GHz
Xc1     vdd vss fo0  m1b mo2  rstn fo1 mo1 divider_cell f=2
Xc2     vdd vss fo1  m2b mo3  rstn fo2 mo2 divider_cell f=1
Xc3     vdd vss fo2  m3b m4t m4b rsth rstn fo3 mo3 divider_cellx f=1

* end of the high time
* The pulse ends on the clk edge that closes one low phase of fo0, because no
* signal of the chain moves while fo0 is low. In the short range that is the first
* such phase after mo1 falls, five or six periods after out rises. In the long
* range it is the phase with fo1 low and fo3 high, nine periods before the end.
Xfo0b   vdd vss fo0     fo0b    divider_inv
Xfo1b   vdd vss fo1     fo1b    divider_inv
Xmo1b   vdd vss mo1     mo1b    divider_inv
Nhn1    hold    fo0b    hn1     vss     nmos_rvt nfin=2    $ three high, falls well inside the fo0 low phase
Nhn2    hn1     m4b     hn2     vss     nmos_rvt nfin=2
Nhn3    hn2     mo1b    vss     vss     nmos_rvt nfin=2
Nhn4    hn1     fo1b    hn3     vss     nmos_rvt nfin=2
Nhn5    hn3     fo3     vss     vss     nmos_rvt nfin=2
Nhp1    hold    fo0b    vdd     vdd     pmos_rvt nfin=1
Nhp2    hp1     m4b     vdd     vdd     pmos_rvt nfin=1
Nhp3    hp1     mo1b    vdd     vdd     pmos_rvt nfin=1
Nhp4    hold    fo1b    hp1     vdd     pmos_rvt nfin=1
Nhp5    hold    fo3     hp1     vdd     pmos_rvt nfin=1

* output flop, d = mo2 AND fo1 OR out AND hold
* mo2 rises two clk periods before the cell 0 swallow, so out leads every read of
* the modulus bits by three clk edges. mo2 stays high for a whole fo1 period, six
* clk periods at modulus 10, so only its first fo1 high phase sets out.
Npo1    xo      clk     po1     vdd     pmos_rvt nfin=4
Npo2    po1     mo2     po2     vdd     pmos_rvt nfin=4
Npo5    po1     fo1     po2     vdd     pmos_rvt nfin=4
Npo3    po2     outi    vdd     vdd     pmos_rvt nfin=4
Npo4    po2     hold    vdd     vdd     pmos_rvt nfin=4
Nno1    xo      mo2     no4     vss     nmos_rvt nfin=4    $ doubled for the two-high stack on the critical mo2 path
Nno4    no4     fo1     vss     vss     nmos_rvt nfin=4
Nno2    xo      outi    no1     vss     nmos_rvt nfin=2
Nno3    no1     hold    vss     vss     nmos_rvt nfin=2
Xout    vdd vss clk xo rstn outi outb yo divider_back f=2
Xdrv    vdd vss outb    out     divider_inv f=3

Cw_m0b  m0b     vss     {0.15f*wscale}
Cw_m1b  m1b     vss     {0.15f*wscale}
Cw_m2b  m2b     vss     {0.15f*wscale}
Cw_m3b  m3b     vss     {0.15f*wscale}
Cw_m4b  m4b     vss     {0.15f*wscale}
Cw_m4t  m4t     vss     {0.15f*wscale}
Cw_rstb rstb    vss     {0.15f*wscale}
Cw_clkb clkb    vss     {0.15f*wscale}
Cw_rs1  rs1     vss     {0.15f*wscale}
Cw_rs1b rs1b    vss     {0.15f*wscale}
Cw_rstn rstn    vss     {0.15f*wscale}
Cw_rsth rsth    vss     {0.15f*wscale}
Cw_fo0  fo0     vss     {0.15f*wscale}
Cw_fo1  fo1     vss     {0.15f*wscale}
Cw_fo2  fo2     vss     {0.15f*wscale}
Cw_fo3  fo3     vss     {0.15f*wscale}
Cw_mo0  mo0     vss     {0.15f*wscale}
Cw_mo1  mo1     vss     {0.15f*wscale}
Cw_mo2  mo2     vss     {0.15f*wscale}
Cw_mo3  mo3     vss     {0.15f*wscale}
Cw_fo0b fo0b    vss     {0.15f*wscale}
Cw_fo1b fo1b    vss     {0.15f*wscale}
Cw_mo1b mo1b    vss     {0.15f*wscale}
Cw_hold hold    vss     {0.15f*wscale}
Cw_hn1  hn1     vss     {0.15f*wscale}
Cw_hn2  hn2     vss     {0.15f*wscale}
Cw_hn3  hn3     vss     {0.15f*wscale}
Cw_yo   yo      vss     {0.15f*wscale}
Cw_hp1  hp1     vss     {0.15f*wscale}
Cw_po1  po1     vss     {0.15f*wscale}
Cw_po2  po2     vss     {0.15f*wscale}
Cw_xo   xo      vss     {0.15f*wscale}
Cw_no1  no1     vss     {0.15f*wscale}
Cw_no4  no4     vss     {0.15f*wscale}
Cw_outi outi    vss     {0.15f*wscale}
Cw_outb outb    vss     {0.15f*wscale}
.ends divider
