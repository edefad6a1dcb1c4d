* ------------------------------------------------------------
* output_buffer.sp: self-biased level restorer, tapered driver, output gate
* ------------------------------------------------------------

* ------------------------------------------------------------
* output buffer
* ------------------------------------------------------------
* sleep high: the bias node is held at ground, so the restorer's output sits
* high and the chain is static with the output low.
* oe low: the output is gated low. oe comes retimed from the logic, and a
* latch passes it to the gate only while drive1 is low, when drive2 is high
* whatever the gate: no edge is cut short.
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

* output gate: latch open while drive1 is low
* restore is drive1's complement a stage early, so the latch shuts on
* restore's fall, ahead of drive1's rise, and g settles before drive1 rises
* whichever way oe moved. The pMOS side passes only while drive1 is low and
* early (restore's own small inverter) is low: it opens on drive1's fall, so
* an oe held back by the latch cannot lift g while drive1 is still high.
Nen_n   early   restore vss     vss     nmos_rvt  nfin=1    $ light: one gate to drive, well ahead of drive1
Nen_p   early   restore vdd     vdd     pmos_rvt  nfin=1
Nln     oe      restore latch   vss     nmos_rvt  nfin=1    $ pass devices of one fin, a light load on restore and drive1
Nlp1    oe      drive1  lp      vdd     pmos_rvt  nfin=1
Nlp2    lp      early   latch   vdd     pmos_rvt  nfin=1
Nli_n   latchb  latch   vss     vss     nmos_rvt  nfin=2    $ drives g's 16 fins and the keeper at a fan-out near 5
Nli_p   latchb  latch   vdd     vdd     pmos_rvt  nfin=2
Nkp1    kp      latchb  vdd     vdd     pmos_rvt  nfin=1    $ keeper: on from restore's fall (pMOS) and drive1's rise (nMOS)
Nkp2    latch   restore kp      vdd     pmos_rvt  nfin=1
Nkn2    latch   drive1  kn      vss     nmos_rvt  nfin=1
Nkn1    kn      latchb  vss     vss     nmos_rvt  nfin=1
Ng_n    g       latchb  vss     vss     nmos_rvt  nfin=8    $ 44 fins of gate in under a sixth of a period
Ng_p    g       latchb  vdd     vdd     pmos_rvt  nfin=8

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.3f*wscale}    $ also runs to the latch
Cw_drive1   drive1  vss     {0.3f*wscale}    $ also runs to the latch
Cw_drive2   drive2  vss     {0.15f*wscale}
Cw_n3       n3      vss     {0.15f*wscale}
Cw_early    early   vss     {0.15f*wscale}
Cw_lp       lp      vss     {0.15f*wscale}
Cw_latch    latch   vss     {0.15f*wscale}
Cw_latchb   latchb  vss     {0.3f*wscale}    $ runs to the keeper and to g's driver
Cw_kp       kp      vss     {0.15f*wscale}
Cw_kn       kn      vss     {0.15f*wscale}
Cw_g        g       vss     {0.3f*wscale}    $ runs to both of the NAND's gate devices
.ends output_buffer
