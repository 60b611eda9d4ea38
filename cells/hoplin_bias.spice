* hoplin_bias: the bias generator of Hoplin, a 1/24 replica of the half-circuit.
*
* The 50 uA reference enters at IBIAS through the series PD switch MPS into vbn, the drain of a
* one-finger replica of a switch pair (M3R, gate vlb). Its source xr is the drain of a one-finger
* replica of the RF device (M1R, gate vbn, 24*Rs) that also takes the one-finger bleed replica
* (MPR, gate vbp). So M1R settles where I(M1R) = 50 uA + I(MPR): the switch replica carries the
* reference itself, and the quad's current is set, I0 = 24 * 50 uA = 1.2 mA a pair, not left as a
* remainder of two larger currents. M1R sees M1's own Vds, since xr sits one switch Vgs below vlb
* as xa does. vbn is a cascoded diode (the loop vbn -> M1R -> xr -> M3R -> vbn); it drives the RF
* gates through their bias resistors.
*
* vbp: MNB (0.6 of M1R's width, with its 24*Rs scaled the same) draws 0.6 * 125 uA = 75 uA from the
* one-finger PMOS diode MPD, so each bleed finger carries 75 uA: bleed = 24 * 75 uA = 1.8 mA,
* 60% of I(M1) = 3 mA. Since the replica carries the same bleed share, I0 does not depend on it.
*
* vlb: a 75 uA mirror output (MPLB) into a diode at the switches' current density (MLB) on top of
* 7.4 kohm: vlb tracks Vgs(switch), so xa sits near 0.39 V over process, above Rs drop
* (0.075 V) + Vdsat(M1) + 0.1 V.
*
* Branch currents at typical: 125 + 75 + 75 = 275 uA (plan: <= 300 uA).
* Power-down (pdi high, pdb low): MPS opens the IBIAS path (the reference stays live outside
* and finds no path), MNP1 pulls vbn and MNP2 vlb to VSS, MPP1 pulls vbp to VDD: every branch off.

.subckt hoplin_bias ibias vbn vbp vlb pdi pdb vdd vss

* Series PD switch on the reference: PMOS, source at IBIAS (about 0.7 V), on with pdi low.
XMPS vbn pdi ibias vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Replica half-circuit, 1/24: one finger of each device of the main path.
XM3R vbn vlb xr vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XM1R xr vbn sr vss sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* 24 * Rs: the same squares at 1/24 of the width (606 ohm).
XRSR sr vss vss rppd w=0.835u l=1.7u
XMPR xr vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Bleed reference: 0.6 of the replica RF device into the PMOS diode that the bleeds mirror.
XMNB vbp vbn snb vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRNB snb vss vss rppd w=0.5u l=1.7u
XMPD vbp vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Switch-gate level: 75 uA into a one-finger diode of the switches' 3.75 um finger, on 7.4 kohm
* rppd (1 um wide, 28.7 um long: 0.55 V). The diode runs at 1.5 times the switches' density at
* the LO crossing, so xa sits about 0.16 V below slb: near 0.39 V at typical.
XMPLB vlb vbp vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMLB vlb vlb slb vss sg13_lv_nmos w=3.75u l=0.13u ng=1 as=1.275p ad=1.275p ps=8.18u pd=8.18u
XRLB slb vss vss rppd w=1u l=28.7u

* Power-down pulls.
XMNP1 vbn pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP2 vlb pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPP1 vbp pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hoplin_bias
