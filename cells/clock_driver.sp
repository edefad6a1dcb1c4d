* ------------------------------------------------------------
* clock_driver.sp: CK_DIV driver for the logic's clock root
* ------------------------------------------------------------

* ------------------------------------------------------------
* clock driver
* ------------------------------------------------------------
* x0 sets the interpolator's first quadrant, so the logic's clock tree must
* not load it: this pair takes x0 through two fins a device and drives the
* clock root's input (4.7 fF: the kit's largest clock buffer input, doubled)
* with an edge near that of x0.
.subckt clock_driver vdd vss in out
Nn1     mid     in      vss     vss     nmos_rvt nfin=2    $ light, fixed load on x0
Np1     mid     in      vdd     vdd     pmos_rvt nfin=2
Nn2     out     mid     vss     vss     nmos_rvt nfin=8    $ 4.7 fF and its wire at a fan-out near 3
Np2     out     mid     vdd     vdd     pmos_rvt nfin=10   $ wider pull-up centres the duty

* wire loads
Cw_mid  mid     vss     {0.15f*wscale}
.ends clock_driver
