* Hand-made case for tests/test_netlist.py: the small case (netlist_top.spice) as the extractor
* writes it: flat, one device a finger, X0.. in its own order, drain and source of some fingers
* swapped, inner nets flattened (xgm.s1 -> xgm_s1), Rs in two stripes, a dummy finger, wiring
* capacitors and a floating net's resistor; the wire-load cparasitic of the schematic is gone.
.subckt mix rf lop lon ifp ifn vbn vbp vlb vdd vss
X0 xgm_s1 xgm_ga xa vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X1 ifp xquad_glop xa vss sg13_lv_nmos ad=1.275p pd=8.18u as=1.275p ps=8.18u w=3.75u l=0.13u pre_layout=0
X2 xa vbp vdd vdd sg13_lv_pmos ad=0.452p pd=3.34u as=0.452p ps=3.34u w=1.33u l=0.26u pre_layout=0
X3 xa xgm_ga xgm_s1 vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X4 xgm_s1 vss vss rppd l=1.7u w=2u b=0
X5 xa xquad_glon ifn vss sg13_lv_nmos ad=1.275p pd=8.18u as=1.275p ps=8.18u w=3.75u l=0.13u pre_layout=0
X6 vdd vbp xa vdd sg13_lv_pmos ad=0.452p pd=3.34u as=0.452p ps=3.34u w=1.33u l=0.26u pre_layout=0
X7 xa xgm_ga xgm_s1 vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X8 rf xgm_ga cap_cmim l=10u w=10u
X9 xa vss xa vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X10 xa xquad_glop ifp vss sg13_lv_nmos ad=1.275p pd=8.18u as=1.275p ps=8.18u w=3.75u l=0.13u pre_layout=0
X11 vss xgm_s1 vss rppd l=1.7u w=2u b=0
X12 vbn xgm_ga vss rppd l=1.9u w=0.5u b=0
X13 xgm_s1 xgm_ga xa vss sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u pre_layout=0
X14 ifn xquad_glon xa vss sg13_lv_nmos ad=1.275p pd=8.18u as=1.275p ps=8.18u w=3.75u l=0.13u pre_layout=0
X15 lop xquad_glop cap_cmim l=26u w=26u
X16 lon xquad_glon cap_cmim l=26u w=26u
X17 vlb xquad_glop vss rppd l=9.6u w=0.5u b=0
X18 vlb xquad_glon vss rppd l=9.6u w=0.5u b=0
Cw0 xa vss 1.2e-16
Cw1 xquad_glop xgm_ga 3e-18
Cw2 net_n5_1_2 vss 2e-17
Rfloat0 net_n5_1_2 0 1e15
.ends mix
