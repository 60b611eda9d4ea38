* mix, extracted by Magic
* Deliberately garbled case for tests/test_reduce.py (card): reduce.py must refuse it.
* Hand-made case for tests/test_reduce.py, in the form that `signoff extract` writes: M1 as four
* 6 um fingers between xa and s1, two of them written drain and source the other way round, with
* unequal junctions (the outer fingers' larger); beside it on the same nets and gate a 3 um finger
* pair (another finger width: another device); a shorted dummy pair on vss; a one-finger device
* written on two lines; a capacitor on two lines; the kit's rppd and MIM.
.param wx=6u
.subckt mix rf ifp xa vdd vss
X0 xa ga s1 vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.13u pre_layout=0
X1 s1 ga xa vss sg13_lv_nmos ad=1.32p pd=7.64u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X2 xa ga s1 vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
Cw0 xa vss 1.2e-16
X3 s1 ga xa vss sg13_lv_nmos ad=1.14p pd=6.38u as=1.14p ps=6.38u w=6u l=0.13u pre_layout=0
X4 xa ga s1 vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 s1 vss vss rppd l=1.7u w=5u b=0
X6 vss vss vss vss sg13_lv_nmos ad=0.7p pd=4.1u as=2.0p ps=9.0u w=6u l=0.13u pre_layout=0
X7 ifp vbf vdd vdd sg13_lv_pmos ad=1.14p pd=6.38u
+ as=1.14p ps=6.38u w=6u l=0.5u pre_layout=0
X8 rf ga cap_cmim l=52u w=52u
X9 vss vss vss vss sg13_lv_nmos ad=0.7p pd=4.1u as=0.3p ps=2.0u w=6u l=0.13u pre_layout=0
X10 s1 ga xa vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
Cw1 ga
+ xa 3e-18
Rfloat0 net_n5 0 1e15
.ends mix
