* Hand-made garbled case for tests/test_netlist.py (continuation): must not be read.
+ w=6u
.subckt mix a g s vss
XM1 a g s vss sg13_lv_nmos w=6u l=0.13u
.ends mix
