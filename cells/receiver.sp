* ------------------------------------------------------------
* receiver.sp: reference input buffer ahead of the quantizer
* ------------------------------------------------------------

* ------------------------------------------------------------
* receiver
* ------------------------------------------------------------
* The quantizer balances only when its two inputs rise alike. div comes from
* the interpolator's restoring stage, whose edge follows the corner (7 ps at
* ff, 14 ps at ss), so the reference is squared by a copy of that stage
* instead of reaching the quantizer with the edge of its source.
.subckt receiver vdd vss in out
Nn0     in0     in      vss     vss     nmos_rvt nfin=1         $ light load on the IP's input
Np0     in0     in      vdd     vdd     pmos_rvt nfin=1
Nn1     r1      in0     vss     vss     nmos_rvt nfin=1         $ as the interpolator's r1
Np1     r1      in0     vdd     vdd     pmos_rvt nfin=1
Nn2     r2      r1      vss     vss     nmos_rvt nfin=2         $ as its r2
Np2     r2      r1      vdd     vdd     pmos_rvt nfin=2
Nn3     out     r2      vss     vss     nmos_rvt nfin=4         $ as its output stage
Np3     out     r2      vdd     vdd     pmos_rvt nfin=4

* wire loads
Cw_in0  in0     vss     {0.15f*wscale}
Cw_r1   r1      vss     {0.15f*wscale}
Cw_r2   r2      vss     {0.15f*wscale}
.ends receiver
