* ------------------------------------------------------------
* divider_clock_load.sp: dummy of the divider's clock pin
* ------------------------------------------------------------
* One device for each gate that the divider's clk pin drives, source and drain
* on its own rail, so that c90, c180 and c270 carry the load that the divider
* puts on c0 and the four retimer phases stay equally loaded.
.subckt divider_clock_load vdd vss clk
Nd_clkb_n   vss clk vss vss nmos_rvt nfin=1    $ clock inverter
Nd_clkb_p   vdd clk vdd vdd pmos_rvt nfin=1
Nd_rs1_px2  vdd clk vdd vdd pmos_rvt nfin=1    $ reset flop, f=1
Nd_rs1_py   vdd clk vdd vdd pmos_rvt nfin=1
Nd_rs1_nyc  vss clk vss vss nmos_rvt nfin=2
Nd_rs1_nqc  vss clk vss vss nmos_rvt nfin=1
Nd_rs1_pk2  vdd clk vdd vdd pmos_rvt nfin=1
Nd_c0_pa1   vdd clk vdd vdd pmos_rvt nfin=4    $ first 2/3 cell, f=2
Nd_c0_pb1   vdd clk vdd vdd pmos_rvt nfin=4
Nd_c0q_py   vdd clk vdd vdd pmos_rvt nfin=2
Nd_c0q_nyc  vss clk vss vss nmos_rvt nfin=4
Nd_c0q_nqc  vss clk vss vss nmos_rvt nfin=2
Nd_c0q_pk2  vdd clk vdd vdd pmos_rvt nfin=1
Nd_c0m_py   vdd clk vdd vdd pmos_rvt nfin=2
Nd_c0m_nyc  vss clk vss vss nmos_rvt nfin=4
Nd_c0m_nqc  vss clk vss vss nmos_rvt nfin=2
Nd_c0m_pk2  vdd clk vdd vdd pmos_rvt nfin=1
Nd_po1      vdd clk vdd vdd pmos_rvt nfin=4    $ output flop, f=2
Nd_out_py   vdd clk vdd vdd pmos_rvt nfin=2
Nd_out_nyc  vss clk vss vss nmos_rvt nfin=4
Nd_out_nqc  vss clk vss vss nmos_rvt nfin=2
Nd_out_pk2  vdd clk vdd vdd pmos_rvt nfin=1
.ends divider_clock_load
