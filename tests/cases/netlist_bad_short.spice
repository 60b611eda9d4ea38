* Hand-made garbled case for tests/test_netlist.py (short): must not be read.
.subckt mix a g s vss
XM1 a
.ends mix
