* ------------------------------------------------------------
* clock_buffer.sp: self-biased level restorer, then driver
* ------------------------------------------------------------
.subckt clock_buffer vdd vss in out sleep

* hold in sleep
* sleep high: the bias node is held at ground, so the restorer's output sits
* high and the chain is static with the output low, drawing no through
* current. Released, the bias needs some eight of its time constants to
* settle again, so only sleep holds it and the ring's own enable does not.
Nhold   bias    sleep   vss     vss     nmos_rvt  nfin=1    $ as the output buffer's, so the ring nodes see equal loads

* level restorer
* Rb holds the bias node at the restorer's own trip point, so the ring's swing
* is centred on it whatever the rail. The loop spans one inverter only: closed
* over three it oscillates with a quiet input at ff. 5 ns is 14 periods at 2.8 GHz.
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_slvt nfin=3    $ slvt: fast against the ring's edges, trip near vdd/2 at every corner
Np1     restore bias    vdd     vdd     pmos_slvt nfin=4

* gain
Nn2     amplify restore vss     vss     nmos_rvt  nfin=2    $ light load keeps the restorer fast
Np2     amplify restore vdd     vdd     pmos_rvt  nfin=2
Nn3     square  amplify vss     vss     nmos_rvt  nfin=3
Np3     square  amplify vdd     vdd     pmos_rvt  nfin=3

* driver
Nn4     out     square  vss     vss     nmos_rvt  nfin=12   $ 5 fF under 20 ps at ss
Np4     out     square  vdd     vdd     pmos_rvt  nfin=15   $ wider pull-up centres duty at ss

* wire loads
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.15f*wscale}
Cw_amplify  amplify vss     {0.15f*wscale}
Cw_square   square  vss     {0.15f*wscale}
.ends clock_buffer
