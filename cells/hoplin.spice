* hoplin: the whole Hoplin mixer, a 1.9 GHz double-balanced Gilbert-cell down-converter
* (LO 1.8 GHz, IF 100 MHz) on IHP SG13G2 sg13_lv devices at 1.2 V.
*
* Blocks (one file each in cells/): hoplin_bias (replica bias, PD switch on IBIAS), hoplin_gm
* (rppd-degenerated RF pair with PMOS bleeds), hoplin_quad (LO switching quad, AC-coupled LO on
* rppd self-bias), hoplin_load (rppd loads and PMOS current feeds), hoplin_wake (PD buffers
* and the level-seeking precharge one-shot). Top-level nets that benches use: vlb, xa, xb, vbn, vbp, vbf, pre, preb.
*
* Wiring: the mixer is drawn (layout/hoplin.py), so the estimated wire loads that stood here until
* then (the kit's cparasitic: xa, xb +100 fF, IFP, IFN +150 fF, the switch gates +50 fF in
* hoplin_quad) are gone, and every bench simulates the extracted netlist, whose wiring reads xa
* 94 fF, xb 95 fF, the switch gates 50 and 52 fF, IFP 92 fF, IFN 91 fF (C-only extraction).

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
.ends hoplin
