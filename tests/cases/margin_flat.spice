* Written for the tests: lna_core as Magic extracts it, one line a finger
.subckt lna_core rfin src tank iref b0 pd vddf gnd
X0 xamp_cas gate src gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u
+ pre_layout=0
X1 src gate xamp_cas gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 tank vcas xamp_cas gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X3 xamp_cas vcas tank gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 xbias_rep vcas xbias_drep gnd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X5 xbias_vpwr pd vddf vddf sg13_lv_pmos ad=2.09p pd=11.38u as=2.09p ps=11.38u w=12u l=0.2u pre_layout=0
X6 gnd gnd gnd gnd sg13_lv_nmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=4u pre_layout=0
X7 xbias_riso_c gate gnd rppd w=0.5u l=44u
X8 xbias_rep gnd cap_cmim l=50u w=50u
C0 gate gnd 1.2f
Rfloat0 net_2_77_21_4 0 1e15
.ends lna_core
