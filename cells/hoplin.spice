* hoplin: the whole Hoplin mixer, a 1.9 GHz double-balanced Gilbert-cell down-converter
* (LO 1.8 GHz, IF 100 MHz) on IHP SG13G2 sg13_lv devices at 1.2 V.
*
* Blocks (one file each in cells/): hoplin_bias (replica bias, PD switch on IBIAS), hoplin_gm
* (rppd-degenerated RF pair with PMOS bleeds), hoplin_quad (LO switching quad, AC-coupled LO on
* rppd self-bias), hoplin_load (rppd loads and PMOS current feeds), hoplin_wake (PD buffers
* and the level-seeking precharge one-shot). Top-level nets that benches use: vlb, xa, xb, vbn, vbp, vbf, pre, preb.
*
* Estimated wire loads (the kit's cparasitic), floorplan estimates until the mixer is drawn:
* xa, xb +100 fF (RF pair to quad), IFP, IFN +150 fF (quad to load and pins); the switch gates'
* +50 fF stand in hoplin_quad beside those inner nets.

.include hoplin_bias.spice
.include hoplin_gm.spice
.include hoplin_quad.spice
.include hoplin_load.spice
.include hoplin_wake.spice

.subckt hoplin rfp rfn lop lon ifp ifn pd ibias vdd vss
XWAKE pd pdi pdb pre preb vdd vss hoplin_wake
XBIAS ibias vbn vbp vlb vbf pdi pdb vdd vss hoplin_bias
XGM rfp rfn xa xb vbn vbp pre preb vdd vss hoplin_gm
XQUAD lop lon xa xb ifp ifn vlb pre preb pdi vdd vss hoplin_quad
XLOAD ifp ifn vbf vdd vss hoplin_load
XWXA xa vss cparasitic c=100f
XWXB xb vss cparasitic c=100f
XWIP ifp vss cparasitic c=150f
XWIN ifn vss cparasitic c=150f
.ends hoplin
