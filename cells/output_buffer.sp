* ------------------------------------------------------------
* output_buffer.sp: self-biased level restorer, tapered driver
* ------------------------------------------------------------
.subckt output_buffer vdd vss in out

* level restorer
* Same restorer as clock_buffer, so every ring node sees the same load.
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_rvt nfin=2    $ equal fins put the trip near vdd/2
Np1     restore bias    vdd     vdd     pmos_rvt nfin=2

* taper
Nn2     stage2  restore vss     vss     nmos_rvt nfin=6    $ fan-out near 3.5 a stage
Np2     stage2  restore vdd     vdd     pmos_rvt nfin=6
Nn3     stage3  stage2  vss     vss     nmos_rvt nfin=20
Np3     stage3  stage2  vdd     vdd     pmos_rvt nfin=20
Nn4     out     stage3  vss     vss     nmos_rvt nfin=64   $ 20 fF load
Np4     out     stage3  vdd     vdd     pmos_rvt nfin=64

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.15f*wscale}
Cw_stage2   stage2  vss     {0.15f*wscale}
Cw_stage3   stage3  vss     {0.15f*wscale}
.ends output_buffer
