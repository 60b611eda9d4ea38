* Hand-made case for tests/test_netlist.py: the top level of the small case, blocks included.
.include netlist_blocks.spice

.subckt mix rf lop lon ifp ifn vbn vbp vlb vdd vss
XGM rf xa vbn vbp vdd vss pair_gm
XQUAD lop lon xa ifp ifn vlb vss pair_quad
XWXA xa vss cparasitic c=100f
.ends mix
