* ------------------------------------------------------------
* logic_driver.sp: output stage of a logic flop
* ------------------------------------------------------------

* ------------------------------------------------------------
* logic driver
* ------------------------------------------------------------
* The logic's code outputs come from DFFHQNx1_ASAP7_75t_R flops. Its last two
* stages are copied here so that every code pin of the core sees the source
* impedance and edge of that flop: the master's inverter (MM6/MM7 in the kit's
* netlist), which drives the slave node through a pass gate, and the output
* inverter (MM24/MM25). The pair does not invert.
.subckt logic_driver vdd vss in out
Nn1     mid     in      vss     vss     nmos_rvt nfin=1    $ DFFHQNx1 MM6, one fin
Np1     mid     in      vdd     vdd     pmos_rvt nfin=1    $ DFFHQNx1 MM7, one fin
Nn2     out     mid     vss     vss     nmos_rvt nfin=3    $ DFFHQNx1 MM24, QN pull-down
Np2     out     mid     vdd     vdd     pmos_rvt nfin=3    $ DFFHQNx1 MM25, QN pull-up

* wire loads
Cw_mid  mid     vss     {0.15f*wscale}
.ends logic_driver
