* Hand-made garbled case for tests/test_netlist.py (card): must not be read.
.subckt mix a g s vss
.foo a
.ends mix
