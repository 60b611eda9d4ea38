* hoplin_bias: the bias generator of Hoplin, a 1/40 replica of the half-circuit.
*
* The 50 uA reference enters at IBIAS through the series PD switch MPS into vbn, the drain of a
* one-finger replica of a switch (M3R, gate vlb). Its source xr is the drain of a one-finger
* replica of the RF device (M1R, gate vbn, 40*Rs) that also takes the one-finger bleed replica
* (MPR, gate vbp). So M1R settles where I(M1R) = 50 uA + I(MPR): the switch replica carries the
* reference itself, and the quad's current is set, I0 = 40 * 50 uA = 2.0 mA a pair, not left as a
* remainder of two larger currents. M1R sees M1's own Vds, since xr sits one switch Vgs below vlb
* as xa does. vbn is a cascoded diode (the loop vbn -> M1R -> xr -> M3R -> vbn); it drives the RF
* gates through their bias resistors.
*
* vbp: MNB (M1R's width, with the same 40*Rs) draws 75 uA from the 3-finger PMOS diode MPD, so
* each 1.33 um bleed finger carries 25 uA: bleed = 40 * 25 uA = 1.0 mA, a third of
* I(M1) = 3.0 mA. Since the replica carries the same bleed share, I0 does not depend on it.
*
* vbf: MNF (2/3 of M1R, 40*Rs scaled the same) draws 50 uA from the diode MPF, two 6 um by 0.5 um
* fingers; the feeds in hoplin_load are 40 such fingers a side: 1.0 mA each, half of I0.
*
* vlb: a 40 uA low-overdrive mirror output (MPLB) into a diode at the switches' current density
* (MLB) on top of 11.8 kohm: vlb tracks Vgs(switch), so xa sits 0.33 to 0.52 V over process, above
* Rs drop (0.08 V) + Vdsat(M1) + 0.1 V.
*
* Branch currents at typical: 75 + 75 + 50 + 40 + 40 = 280 uA (plan: <= 300 uA).
* Power-down (pdi high, pdb low): MPS opens the IBIAS path (the reference stays live outside
* and finds no path), MNP1 pulls vbn and MNP2 vlb to VSS, MPP1, MPP2 and MPP3 pull vbp, vpl and
* vbf to VDD: every branch off.

.subckt hoplin_bias ibias vbn vbp vlb vbf pdi pdb vdd vss

* Series PD switch on the reference: PMOS, on with pdi low. Its gate sees only about 0.7 V, so it
* is wide: at 4 um it dropped 0.1 V at ss_cold, which pushed the reference mirror out of
* saturation and cut I0 by 10% (design notes, I0 under mismatch); at 40 um the drop is 0.02 V.
* Eight 5 um fingers; junctions by the kit's even-finger rule: as = 5u*(2*0.34u + 3*0.38u).
XMPS vbn pdi ibias vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u

* Replica half-circuit, 1/40: one finger of each device of the main path. M3R is one 3.75 um
* switch finger at 50 uA, 13 uA/um, the switches' density at the LO crossing.
XM3R vbn vlb xr vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XM1R xr vbn sr vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 40 * Rs: the same squares at 1/40 of the width (about 1 kohm).
XRSR sr vss vss rppd w=0.5u l=1.7u
XMPR xr vbp vdd vdd sg13_lv_pmos w=1.33u l=0.26u ng=1 as=0.452p ad=0.452p ps=3.34u pd=3.34u

* Bleed reference: a copy of the replica RF device into the PMOS diode (three bleed fingers)
* that the bleeds mirror.
XMNB vbp vbn snb vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRNB snb vss vss rppd w=0.5u l=1.7u
XMPD vbp vbp vdd vdd sg13_lv_pmos w=3.99u l=0.26u ng=3 as=0.958p ad=0.958p ps=6.76u pd=6.76u

* Switch-gate level vlb, VDD - vlb is only 0.15 V at ss_hot. A copy of the bleed mirror (vbp,
* overdrive 0.3 V) sat in triode there and gave 38 to 53 uA in place of 75 (design notes, vlb
* source in triode), so vlb has a PMOS mirror of its own at low overdrive: MNL (0.53 of M1R,
* 40*Rs scaled about the same) draws 40 uA through the wide diode MPL; MPLB, the same 40 um,
* keeps 40 uA down to a Vsd of about 0.12 V. The 40 uA runs into a one-finger diode MLB (3 um:
* 13 uA/um, the switches' density at the LO crossing) on RLB (rppd, 1 um by 45 um straight,
* 11.8 kohm: 0.47 V), so xa sits a little above RLB's drop less a switch overdrive; RLB's wcs
* value lifts xa at the slow corners, where M1 needs more Vds. RLB and MLB set the split of the
* 1.08 V stack at ss between M1's margin and the switches' Vds (bias bench).
* RLB is written as the meander the layout draws (5 stripes of 7.985 um, b = 4 bends), which the
* kit's model counts to the same 11.6 kohm as the straight 45 um (.op at tt).
XMNL vpl vbn snl vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u
XRNL snl vss vss rppd w=0.5u l=3.4u
* 40 um at L = 0.26 um in ten 4 um fingers: overdrive about 0.1 V at 40 uA.
XMPL vpl vpl vdd vdd sg13_lv_pmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMPLB vlb vpl vdd vdd sg13_lv_pmos w=40u l=0.26u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XMLB vlb vlb slb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XRLB slb vss vss rppd w=1u l=7.985u b=4 ps=0.18u

* Feed level vbf: MNF draws 50 uA through MPF, the feeds' diode (same finger, L = 0.5 um).
XMNF vbf vbn snf vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRNF snf vss vss rppd w=0.5u l=2.55u
XMPF vbf vbf vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* Power-down pulls.
XMNP1 vbn pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP2 vlb pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP1 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP2 vpl pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP3 vbf pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hoplin_bias
