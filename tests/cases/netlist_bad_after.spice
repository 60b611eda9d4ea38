* Hand-made garbled case for tests/test_netlist.py (after): must not be read.
.subckt mix a g s vss
XM1 a g s vss sg13_lv_nmos w=6u a l=0.13u
.ends mix
