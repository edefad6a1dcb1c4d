* ------------------------------------------------------------
* quantizer.sp: sense-amplifier flop, retimed on falling REF
* ------------------------------------------------------------

* ------------------------------------------------------------
* helpers
* ------------------------------------------------------------
.subckt quantizer_inv vdd vss in out
Nn      out     in      vss     vss     nmos_rvt nfin=2
Np      out     in      vdd     vdd     pmos_rvt nfin=2
.ends quantizer_inv

.subckt quantizer_drv vdd vss in out
Nn      out     in      vss     vss     nmos_rvt nfin=4
Np      out     in      vdd     vdd     pmos_rvt nfin=4
.ends quantizer_drv

* static master-slave flop on the rising clock edge, q follows d
.subckt quantizer_flop vdd vss d clk clkb q qb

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
.ends quantizer_flop

* ------------------------------------------------------------
* quantizer
* ------------------------------------------------------------
.subckt quantizer vdd vss ref_in div d clk_ref

* matched input buffers
* ref_in drives three first stages (sampling, retiming, clk_ref), so div
* drives one real and two dummy first stages to load its pin alike.
Xbr1    vdd vss ref_in refa  quantizer_inv
Xbr2    vdd vss refa   refs  quantizer_drv
Xbd1    vdd vss div    diva  quantizer_inv
Xbd2    vdd vss diva   divs  quantizer_drv
Xdd1    vdd vss div    dum1  quantizer_inv
Xdd2    vdd vss div    dum2  quantizer_inv

* equal loads on refs and divs
* refs drives the tail, the precharge devices and one input; divs drives the
* other input and copies of the rest, so the two buffers have the same delay.
Ndt     vss     divs    vss     vss     nmos_rvt nfin=4         $ copy of the tail
Npdp    vdd     divs    vdd     vdd     pmos_rvt nfin=6         $ copy of the precharge devices

* sense amplifier, clocked by refs
* The inputs are divs against refs itself, not against a fixed level: the
* pair integrates their difference while both edges rise, so equal edges
* balance by symmetry at every corner. A fixed level would put the balance
* point at the amplifier's own decision time, some 35 ps late.
Nt      tail    refs    vss     vss     nmos_rvt nfin=4
Ni1     x1      divs    tail    vss     nmos_rvt nfin=4
Ni2     x2      refs    tail    vss     nmos_rvt nfin=4
Nc1     o1      o2      x1      vss     nmos_rvt nfin=2
Nc2     o2      o1      x2      vss     nmos_rvt nfin=2
Npc1    o1      o2      vdd     vdd     pmos_rvt nfin=2
Npc2    o2      o1      vdd     vdd     pmos_rvt nfin=2
Npp1    o1      refs    vdd     vdd     pmos_rvt nfin=2
Npp2    o2      refs    vdd     vdd     pmos_rvt nfin=2
Npp3    x1      refs    vdd     vdd     pmos_rvt nfin=1
Npp4    x2      refs    vdd     vdd     pmos_rvt nfin=1

* set-reset latch, set when div was high
Nl1a    sq      o1      ln1     vss     nmos_rvt nfin=2
Nl1b    ln1     sqb     vss     vss     nmos_rvt nfin=2
Npl1a   sq      o1      vdd     vdd     pmos_rvt nfin=1
Npl1b   sq      sqb     vdd     vdd     pmos_rvt nfin=1
Nl2a    sqb     o2      ln2     vss     nmos_rvt nfin=2
Nl2b    ln2     sq      vss     vss     nmos_rvt nfin=2
Npl2a   sqb     o2      vdd     vdd     pmos_rvt nfin=1
Npl2b   sqb     sq      vdd     vdd     pmos_rvt nfin=1

* retiming on the falling reference edge
Xrc1    vdd vss ref_in rck   quantizer_inv
Xrc2    vdd vss rck    rckb  quantizer_inv
Xrf     vdd vss sq rck rckb rq rqb quantizer_flop
Nod     d       rqb     vss     vss     nmos_rvt nfin=4
Npod    d       rqb     vdd     vdd     pmos_rvt nfin=4

* reference clock for the logic
Xcr1    vdd vss ref_in cka   quantizer_inv
Ncr2    clk_ref cka     vss     vss     nmos_rvt nfin=6         $ the logic's 20 fF clock load
Npcr2   clk_ref cka     vdd     vdd     pmos_rvt nfin=6

* wire loads
Cw_refa  refa  vss {0.15f*wscale}
Cw_refs  refs  vss {0.15f*wscale}
Cw_diva  diva  vss {0.15f*wscale}
Cw_divs  divs  vss {0.15f*wscale}
Cw_dum1  dum1  vss {0.15f*wscale}
Cw_dum2  dum2  vss {0.15f*wscale}
Cw_tail  tail  vss {0.2f*wscale}    $ shared diffusion of three devices, 1 um
Cw_x1    x1    vss {0.2f*wscale}
Cw_x2    x2    vss {0.2f*wscale}
Cw_o1    o1    vss {0.3f*wscale}    $ to four gates and three drains, 1.5 um
Cw_o2    o2    vss {0.3f*wscale}
Cw_sq    sq    vss {0.15f*wscale}
Cw_sqb   sqb   vss {0.15f*wscale}
Cw_ln1   ln1   vss {0.15f*wscale}
Cw_ln2   ln2   vss {0.15f*wscale}
Cw_rck   rck   vss {0.15f*wscale}
Cw_rckb  rckb  vss {0.15f*wscale}
Cw_rq    rq    vss {0.15f*wscale}
Cw_rqb   rqb   vss {0.15f*wscale}
Cw_cka   cka   vss {0.15f*wscale}

* diffusion, 0.04 fF a fin of drain or source
* The models carry no junction or fringe capacitance, so these nodes need it
* beside them; a region shared by two devices counts once.
Cd_refs  refs  vss 0.32f    $ 8 fins, the driver's two drains
Cd_divs  divs  vss 0.32f
Cd_tail  tail  vss 0.32f    $ 8 fins, the pair's shared source and the tail's drain
Cd_x1    x1    vss 0.2f     $ 5 fins, input drain shared with the cross-coupled source, precharge
Cd_x2    x2    vss 0.2f
Cd_o1    o1    vss 0.16f    $ 4 fins, the n drain and the two p drains shared
Cd_o2    o2    vss 0.16f
.ends quantizer
