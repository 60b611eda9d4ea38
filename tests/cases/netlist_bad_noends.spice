* Hand-made garbled case for tests/test_netlist.py (noends): must not be read.
.subckt mix a g s vss
XM1 a g s vss sg13_lv_nmos w=6u l=0.13u
