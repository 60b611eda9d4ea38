* mix, extracted by Magic
* Hand-made case for tests/test_netlist.py: the finger of netlist_m_copies.cir as one instance with
* m = 40, as layout/reduce.py writes it.
.subckt one d g s b
X0 d g s b sg13_lv_nmos ad=1.14p pd=6.38u as=1.32p ps=7.64u w=6u l=0.13u pre_layout=0 m=40
.ends one
