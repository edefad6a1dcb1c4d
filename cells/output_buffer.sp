* ------------------------------------------------------------
* output_buffer.sp: self-biased level restorer, tapered driver, output gate
* ------------------------------------------------------------

* ------------------------------------------------------------
* helpers
* ------------------------------------------------------------
* static master-slave flop on the rising clock edge, q follows d
.subckt output_buffer_flop vdd vss d clk clkb q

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

* output
Nqo     q       slave   vss     vss     nmos_rvt nfin=1
Npqo    q       slave   vdd     vdd     pmos_rvt nfin=1

Cw_master  master  vss {0.15f*wscale}
Cw_masterb masterb vss {0.15f*wscale}
Cw_mfn     mfn     vss {0.15f*wscale}
Cw_mfp     mfp     vss {0.15f*wscale}
Cw_slave   slave   vss {0.15f*wscale}
Cw_slaveb  slaveb  vss {0.15f*wscale}
Cw_sfn     sfn     vss {0.15f*wscale}
Cw_sfp     sfp     vss {0.15f*wscale}
.ends output_buffer_flop

* ------------------------------------------------------------
* output buffer
* ------------------------------------------------------------
* sleep high: the bias node is held at ground, so the restorer's output sits
* high and the chain is static with the output low.
* oe low: the output is gated low. oe reaches the gate through two flops
* clocked where drive1 falls, so the gate moves only while drive1 is low,
* when drive2 is high whatever the gate: no edge is cut short.
.subckt output_buffer vdd vss in out sleep oe

* hold in sleep
Nhold   bias    sleep   vss     vss     nmos_rvt  nfin=1    $ one fin: its leakage across Rb moves the bias by under 3 mV

* level restorer
* Same front end as clock_buffer, so every ring node sees the same load.
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_slvt nfin=3    $ slvt: fast against the ring's edges, trip near vdd/2 at every corner
Np1     restore bias    vdd     vdd     pmos_slvt nfin=4

* taper
* Three stages only: with five after the restorer the operating point of a
* ring deck diverges at ff, as the chain's gain swamps the Newton steps.
Nn2     drive1  restore vss     vss     nmos_rvt  nfin=6    $ fan-out near 5 a stage with the gate's series pair
Np2     drive1  restore vdd     vdd     pmos_rvt  nfin=7    $ pull-ups 1.15x centre duty
Np3     drive2  drive1  vdd     vdd     pmos_rvt  nfin=23
Np3g    drive2  g       vdd     vdd     pmos_rvt  nfin=4    $ only holds drive2 high while gated
Nn3     drive2  drive1  n3      vss     nmos_rvt  nfin=40   $ series pair twice the 20 fins of a plain inverter
Nn3g    n3      g       vss     vss     nmos_rvt  nfin=40   $ gate next to ground, so n3 shares charge once when gated
Nn4     out     drive2  vss     vss     nmos_rvt  nfin=72   $ 20 fF load
Np4     out     drive2  vdd     vdd     pmos_rvt  nfin=82

* output gate: clock where drive1 falls, two flops against a late oe
Nck1_n  ck      drive1  vss     vss     nmos_rvt  nfin=2
Nck1_p  ck      drive1  vdd     vdd     pmos_rvt  nfin=2
Nck2_n  ckb     ck      vss     vss     nmos_rvt  nfin=1
Nck2_p  ckb     ck      vdd     vdd     pmos_rvt  nfin=1
Xs1     vdd vss oe  ck ckb s1 output_buffer_flop
Xs2     vdd vss s1  ck ckb s2 output_buffer_flop
Ngb_n   gb      s2      vss     vss     nmos_rvt  nfin=2
Ngb_p   gb      s2      vdd     vdd     pmos_rvt  nfin=2
Ng_n    g       gb      vss     vss     nmos_rvt  nfin=8    $ 44 fins of gate in under a sixth of a period
Ng_p    g       gb      vdd     vdd     pmos_rvt  nfin=8

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.15f*wscale}
Cw_drive1   drive1  vss     {0.15f*wscale}
Cw_drive2   drive2  vss     {0.15f*wscale}
Cw_n3       n3      vss     {0.15f*wscale}
Cw_ck       ck      vss     {0.3f*wscale}    $ ck and ckb each run to both flops
Cw_ckb      ckb     vss     {0.3f*wscale}
Cw_s1       s1      vss     {0.15f*wscale}
Cw_s2       s2      vss     {0.15f*wscale}
Cw_gb       gb      vss     {0.15f*wscale}
Cw_g        g       vss     {0.15f*wscale}

* diffusion of the gate's clock drivers, 0.04 fF a fin
Cd_ck       ck      vss     0.16f    $ 4 fins
Cd_ckb      ckb     vss     0.08f    $ 2 fins
.ends output_buffer
