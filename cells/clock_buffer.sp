* ------------------------------------------------------------
* clock_buffer.sp: self-biased level restorer, then inverter
* ------------------------------------------------------------
.subckt clock_buffer vdd vss in out

* level restorer
* The feedback resistor holds the input node at the inverter's own trip point, so
* the ring's swing is centred on it whatever the rail; 5 ns against a 357 ps period.
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_rvt nfin=2    $ equal fins put the trip near vdd/2
Np1     restore bias    vdd     vdd     pmos_rvt nfin=2

* driver
Nn2     out     restore vss     vss     nmos_rvt nfin=8    $ 5 fF under 20 ps at ss
Np2     out     restore vdd     vdd     pmos_rvt nfin=8

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.15f*wscale}
.ends clock_buffer
