* ------------------------------------------------------------
* output_buffer.sp: self-biased level restorer, tapered driver
* ------------------------------------------------------------
.subckt output_buffer vdd vss in out

* level restorer
* Same front end as clock_buffer, so every ring node sees the same load.
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_slvt nfin=3    $ slvt: fast against the ring's edges, trip near vdd/2 at every corner
Np1     restore bias    vdd     vdd     pmos_slvt nfin=4

* taper
* Three stages only: with five after the restorer the operating point of a
* ring deck diverges at ff, as the chain's gain swamps the Newton steps.
Nn2     drive1  restore vss     vss     nmos_rvt  nfin=6    $ fan-out near 3.5 a stage
Np2     drive1  restore vdd     vdd     pmos_rvt  nfin=7    $ pull-ups 1.15x centre duty
Nn3     drive2  drive1  vss     vss     nmos_rvt  nfin=20
Np3     drive2  drive1  vdd     vdd     pmos_rvt  nfin=23
Nn4     out     drive2  vss     vss     nmos_rvt  nfin=72   $ 20 fF load
Np4     out     drive2  vdd     vdd     pmos_rvt  nfin=82

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.15f*wscale}
Cw_drive1   drive1  vss     {0.15f*wscale}
Cw_drive2   drive2  vss     {0.15f*wscale}
.ends output_buffer
