* Hand-made case for tests/test_netlist.py: two equal fingers of one device between nets d and s,
* the second netlisted the other way round (as an extractor may write it), and an rppd from an inner net o to the body (a noise source to name).
.subckt pair d g s b
X0 d g s b sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u
X1 s g d b sg13_lv_nmos ad=2.04p pd=12.68u as=2.04p ps=12.68u w=6u l=0.13u
X2 o b b rppd w=0.5u l=5u
.ends pair
