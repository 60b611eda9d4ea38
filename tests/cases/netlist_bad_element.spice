* Hand-made garbled case for tests/test_netlist.py (element): must not be read.
.subckt mix a g s vss
V1 a vss 1
.ends mix
