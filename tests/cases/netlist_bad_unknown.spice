* Hand-made garbled case for tests/test_netlist.py (unknown): must not be read.
.subckt mix a g s vss
X1 a g s vss mystery_cell w=1u
.ends mix
