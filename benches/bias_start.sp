bias start-up and supply power
* ------------------------------------------------------------
* bias_start.sp: bias settling after enable, supply power
* ------------------------------------------------------------
.include header.sp
.include cells.sp

.param t_en   = 100n
.param t_stop = 4u

* ------------------------------------------------------------
* supplies and enable
* ------------------------------------------------------------
Vbias_dd  vdd_bias 0 {vdd}
Vload_dd  vdd_load 0 {vdd}
Ven       en_src   0 pwl(0 0 {t_en} 0 {t_en+20p} {vdd})
Ren       en_src   en 200
Cen       en       0  1f

Xbias     vdd_bias 0 en nbias pbias bias

* ------------------------------------------------------------
* tuning-array load on the gate line
* ------------------------------------------------------------
* one band unit measured on its own, the rest of the legs and DAC as one device
Vrail     rail 0 0.4
Vunit     unit 0 0.4
Nunit     unit     pbias vdd_load vdd_load pmos_rvt nfin=84   l=42n
Nrest     rail     pbias vdd_load vdd_load pmos_rvt nfin=2600 l=42n
Nnload    nload    nbias 0 0 nmos_slvt nfin=4 l=42n
Vnload    vdd_load nload 0

* The operating point with en low does not converge at ss and -40 C, even with a
* 100 Mohm shunt on every node, so the run starts from the disabled state instead.
* The filter node and the switch side start at vdd and the timer empty, and the
* rest settles in the 100 ns before enable.
.options method=trap rshunt=1e8
.ic v(vdd_bias)={vdd} v(vdd_load)={vdd} v(pbias)={vdd} v(xbias.raw)={vdd} v(xbias.timer)=0
.csparam supply = {vdd}
.tran 10p {t_stop} 0 20p uic

.control
run
let final  = v(pbias)[length(time)-1]
let err    = abs(v(pbias) - final)
meas tran t_last when err=1m cross=LAST
let bias_settle_ns = (t_last - 100n)*1e9

* A line still moving by 0.1 mV in the last microsecond has not reached the
* value that settling is judged against, so the whole run after enable is given.
meas tran pbias_tail find v(pbias) at=3u
let bias_tail_mv = (final - pbias_tail)*1e3
if abs(bias_tail_mv) > 0.1
  let bias_settle_ns = (time[length(time)-1] - 100n)*1e9
end

meas tran i_bias avg i(Vbias_dd) from=3u to=4u
let bias_power_uw = -i_bias*supply*1e6
meas tran i_unit avg i(Vunit) from=3u to=4u
let unit_ua = i_unit*1e6
let pbias_v = final
let raw_offset_mv = (v(xbias.raw)[length(time)-1] - final)*1e3
let reached = time[length(time)-1]*1e9
echo "bias_settle_ns = $&bias_settle_ns"
echo "bias_tail_mv = $&bias_tail_mv"
echo "bias_power_uw = $&bias_power_uw"
echo "unit_ua = $&unit_ua"
echo "pbias_v = $&pbias_v"
echo "raw_offset_mv = $&raw_offset_mv"
echo "reached_ns = $&reached"
.endc
.end
