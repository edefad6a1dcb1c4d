* ------------------------------------------------------------
* bias.sp: V_GS/R current reference, filtered PMOS gate line
* ------------------------------------------------------------
.subckt bias vdd vss en nbias pbias

* ------------------------------------------------------------
* enable inputs
* ------------------------------------------------------------
Nen_n     en_b  en    vss  vss  nmos_rvt  nfin=1
Nen_p     en_b  en    vdd  vdd  pmos_rvt  nfin=1
Nei_n     en_i  en_b  vss  vss  nmos_rvt  nfin=1
Nei_p     en_i  en_b  vdd  vdd  pmos_rvt  nfin=1

* ------------------------------------------------------------
* reference core
* ------------------------------------------------------------
* N1 runs near its zero-TC point so the current follows the resistor alone
Rref      nbias vss   {2k*rscale}
* dominant pole of the core loop, which otherwise rings at start-up
Ccomp     gate  vss   {50f*cscale}
Nn1       gate  nbias vss  vss  nmos_slvt nfin=36  l=42n
* wide follower so its V_GS leaves the P_y mirror in saturation at ss
Nn2       core  gate  nbias vss  nmos_slvt nfin=96
* low-VT core mirror: the stack is V_SG + V_DS(N2) + V_GS(N1) within 0.665 V
Npc       core  core  vdd  vdd  pmos_lvt  nfin=144 l=42n
Npy       gate  core  vdd  vdd  pmos_lvt  nfin=144 l=42n

* output branch, twice the core current into the tuning-array diode, 2.6 uA a fin
Nno       raw   nbias vss  vss  nmos_slvt nfin=72  l=42n
Npo       raw   raw   vdd  vdd  pmos_rvt  nfin=111 l=42n

* power down
Noff_g    gate  en_b  vss  vss  nmos_rvt  nfin=2
Noff_c    core  en_i  vdd  vdd  pmos_rvt  nfin=2
Noff_r    raw   en_i  vdd  vdd  pmos_rvt  nfin=2

* ------------------------------------------------------------
* start-up
* ------------------------------------------------------------
* sense leg beats the weak stack once the core conducts, turning the injector off
Nsu_m     sense core  vdd  vdd  pmos_lvt  nfin=8   l=42n
Nsu_w1    sense en_i  sw1  vss  nmos_rvt  nfin=1   l=42n
Nsu_w2    sw1   en_i  sw2  vss  nmos_rvt  nfin=1   l=42n
Nsu_w3    sw2   en_i  vss  vss  nmos_rvt  nfin=1   l=42n
Nsu_off   sense en_i  vdd  vdd  pmos_rvt  nfin=1
Nsu_inj   gate  sense vdd  vdd  pmos_rvt  nfin=2

* ------------------------------------------------------------
* gate line filter and start-up switch
* ------------------------------------------------------------
* corner near 25 kHz, far inside the loop bandwidth, so the resistor's noise is suppressed
Cfilt     pbias vdd   {120p*cscale}
* kept low: the tuning array's gate leakage (up to 4 nA at 125 C) drops 0.2 mV across it
Rfilt     raw   pbias {52k*rscale}

* The switch stays closed for about 0.6 us (0.9 us at ss) so that the line
* matches the output branch within 0.1 mV at release, because it then follows
* only with R C = 6 us. The timer has its own driver: charging it from en_i
* sagged the weak stack's gate and moved the reference for a microsecond.
Ntd_n     en_t  en_b  vss  vss  nmos_rvt  nfin=1
Ntd_p     en_t  en_b  vdd  vdd  pmos_rvt  nfin=1
Rtimer    en_t  timer {360k*rscale}
Ctimer    timer vss   {2.5p*cscale}
Ntm_rst   timer en_b  vss  vss  nmos_rvt  nfin=2
Ncl_n     close timer vss  vss  nmos_rvt  nfin=1   l=42n
Ncl_p     close timer vdd  vdd  pmos_rvt  nfin=1   l=42n
Ncb_n     close_b close vss vss nmos_rvt  nfin=1
Ncb_p     close_b close vdd vdd pmos_rvt  nfin=1
* wide enough that the diode's 1/gm, not the switch, sets the precharge of Cfilt
Nsw_n     raw   close   pbias vss  nmos_lvt  nfin=48
Nsw_p     raw   close_b pbias vdd  pmos_lvt  nfin=48

* ------------------------------------------------------------
* wire loads
* ------------------------------------------------------------
Cw_en_b   en_b    vss {0.15f*wscale}
Cw_en_i   en_i    vss {0.15f*wscale}
Cw_en_t   en_t    vss {0.15f*wscale}
Cw_gate   gate    vss {0.15f*wscale}
Cw_core   core    vss {0.15f*wscale}
Cw_raw    raw     vss {0.15f*wscale}
Cw_sense  sense   vss {0.15f*wscale}
Cw_sw1    sw1     vss {0.15f*wscale}
Cw_sw2    sw2     vss {0.15f*wscale}
Cw_timer  timer   vss {0.15f*wscale}
Cw_close  close   vss {0.15f*wscale}
Cw_closeb close_b vss {0.15f*wscale}
.ends bias
