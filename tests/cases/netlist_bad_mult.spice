* Hand-made garbled case for tests/test_netlist.py (mult): m is refused.
.subckt mix a g s vss
XM1 a g s vss sg13_lv_nmos w=6u l=0.13u m=2
.ends mix
