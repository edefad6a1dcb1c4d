* ------------------------------------------------------------
* output_buffer_dummy.sp: output buffer's front end, ring-node load
* ------------------------------------------------------------

* ------------------------------------------------------------
* output buffer dummy
* ------------------------------------------------------------
* The odd ring nodes carry this in place of an output buffer, so that every
* node sees the same load. The front end and drive1 are the output buffer's,
* and the devices that hang on restore and drive1 there are gate-only loads
* here (source and drain on their own rail), so nothing past drive1 switches.
.subckt output_buffer_dummy vdd vss in sleep

* hold in sleep
Nhold   bias    sleep   vss     vss     nmos_rvt  nfin=1    $ as the output buffer's

* level restorer
Cc      in      bias    {2f*cscale}
Rb      restore bias    {2.5meg*rscale}
Nn1     restore bias    vss     vss     nmos_slvt nfin=3
Np1     restore bias    vdd     vdd     pmos_slvt nfin=4

* first stage
Nn2     drive1  restore vss     vss     nmos_rvt  nfin=6
Np2     drive1  restore vdd     vdd     pmos_rvt  nfin=7

* the output buffer's loads, gates only
Nlr_n   vss     restore vss     vss     nmos_rvt  nfin=2    $ latch pass device and early's inverter
Nlr_p   vdd     restore vdd     vdd     pmos_rvt  nfin=2    $ latch keeper and early's inverter
Nld_n   vss     drive1  vss     vss     nmos_rvt  nfin=41   $ Nn3 and the latch keeper
Nld_p   vdd     drive1  vdd     vdd     pmos_rvt  nfin=24   $ Np3 and the latch pass device

* wire loads, as in the output buffer
Cw_bias     bias    vss     {0.15f*wscale}
Cw_restore  restore vss     {0.3f*wscale}
Cw_drive1   drive1  vss     {0.3f*wscale}
.ends output_buffer_dummy
