rodac dco bias operating point at the reset code, the state that a larger deck starts its dco from
.option klu

vdd VDD 0 {vdd}
xdco 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ CKV VDD 0 rodac_dco

* ckv load: divide-by-M, divide-by-2 and T2D clock pins
xload0 CKV 0 VDD 0 0 VDD VDD q_load0 sky130_fd_sc_hd__dfrtp_1
xload1 CKV 0 VDD 0 0 VDD VDD q_load1 sky130_fd_sc_hd__dfrtp_1
xload2 CKV 0 VDD 0 0 VDD VDD q_load2 sky130_fd_sc_hd__dfrtp_1

.control
set num_threads=1
op
echo bias_xbias.pb = $&v(xdco.xbias.pb)
echo bias_xbias.nb = $&v(xdco.xbias.nb)
echo bias_xbias.vs = $&v(xdco.xbias.vs)
echo bias_vpb = $&v(xdco.vpb)
echo bias_vnb = $&v(xdco.vnb)
echo bias_vpc = $&v(xdco.vpc)
echo bias_vref = $&v(xdco.vref)
echo bias_xdac.pf = $&v(xdco.xdac.pf)
echo bias_xdac.vpf = $&v(xdco.xdac.vpf)
.endc
.end
