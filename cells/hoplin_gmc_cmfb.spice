* hoplin_gmc_cmfb: common-mode feedback of one node pair of hoplin_gmc (used on n1 and on n2).
*
* Gate-sensed, no resistor across ap/an: two NMOS pairs compare ap and an each with vcm (MA1/MA2,
* MB1/MB2). Each device has its own tail finger on vbn and the degeneration resistor sits between
* the two sources of a pair, so it carries no DC current and costs no headroom; at 0.3 V a side
* the sense current moves 3 uA of 25 uA. The limit is elsewhere: at the bottom of a large swing
* the low side's source (ap - Vgs) leaves its tail finger little Vds. The sense drains (MA1, MB1) meet
* in the diode MPX, the reference drains (MA2, MB2) at the output vcmfb with the mirror MPY: a
* rise of the pair's common mode raises vcmfb, which cuts the units' PMOS loads. A differential
* signal moves MA1 and MB1 in opposite senses and leaves x and vcmfb still.
*
* Why the loop is shaped as it is. The two node pairs' common modes are coupled through the units:
* a unit's input common mode moves its tail node, and the tail's output conductance turns that into
* about 0.2 mS of common-mode current at the unit's outputs (one unit at tt, outputs held: a
* development deck, not kept). n1 -> n2 through gm_1 and n2 -> n1 through gm_2 (0.6 mS
* each way, three units) is positive feedback: with both CMFBs open the common-mode plant has a
* right-half-plane pole near 10 MHz, and each CMFB sees the other loop closed around it. A CMFB
* that is an integrator there (an inductive common-mode admittance) rings with that coupling. The
* first design (Miller CC only, degeneration alone, mirror 80 um by 2 um) read 40/46/28/33 degrees
* (n1 code 0, n1 code 31, n2 code 0, n2 code 31) at tt and -2.5/19/-1.6/13 at ss_hot in the
* project's bench gmc_cmfb, with a 10 to 20 dB bump in |T| at 3 to 7 MHz; with the other pair's
* common mode clamped (an ideal AC-only 1 S clamp in a development deck, diagnosis only) it read 66
* to 88 degrees at tt, and an ideal vcm gained only 3 to 5 degrees.
* The cure is a wide band where the CMFB is a conductance, not an integrator. CD across each
* degeneration resistor passes s*CD of the pair's input into vcmfb: between 1/(R CD) (3.4 MHz) and
* gm/(2 CD) (about 70 MHz) vcmfb follows the node's common mode as a capacitive divider, 4 CD + 2 CC
* against the 20 to 30 pF of load gates on vcmfb, and the loads then give each node a resistive
* common-mode admittance near 1 mS, above the 0.6 mS of coupling. Unity gain moves to about 20 MHz,
* past the coupled pole. The Miller capacitors CC alone could not do it: the same divider from CC
* costs node capacitance (about 1 pF a side more would be needed, a hand estimate).
* CC1/CC2 (0.75 pF from each node to vcmfb) are unchanged: for a differential signal vcmfb is still,
* so each CC is 0.75 pF of the node's capacitance to ground, counted by the trim bank's fixed part.
* CD sits between sources and adds nothing measurable to the nodes (gmc_ac below).
*
* Figures: the project's loop bench gmc_cmfb (Middlebrook's double injection at this block's output
* in the whole filter, codes 0 and 31) at every corner in the sign-off run that the README names;
* there, after the cascode bias moved to hoplin_gmc_bias (design notes, item 43), n1 reads 87.6 and
* n2 64.1 degrees at tt (the worse code; signoff sim on the working tree, 2026-12-26). Current from
* vdd about 102 uA at tt; sleep: vcmfb at vdd, leakage only. Figures of this block's development
* decks (outside the project, not kept) are not quoted here.
* Junctions by the kit's finger rule: end diffusion wf*0.34u, shared wf*0.38u; even ng: the source
* holds both ends.

.subckt hoplin_gmc_cmfb ap an vcm vcmfb vbn pdi pdb vdd vss

* Sense and reference devices: 20 um by 0.5 um in two fingers, 25 uA each (Vgs about 0.45 V at
* tt); the long channel keeps the Vds-induced offset small. Their gm (about 0.45 mS, estimated) sets the top
* of CD's band, gm/(2 CD), near 70 MHz.
XMA1 x ap sa1 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMA2 vcmfb vcm sa2 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMB1 x an sb1 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMB2 vcmfb vcm sb2 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Degeneration between the sources, 0.5 um by 182 um (93 kohm): the sense transconductance into
* vcmfb is 4/(2/gm + R), about 40 uS, the loop's integrating part below 1/(R CD). Longer (520 kohm)
* gained 2 to 3 degrees but multiplies a tail finger's mismatch current into a common-mode error
* (R dI/2 at the node): kept at 93 kohm. Shorter (41 kohm) lost 5 degrees at ss_hot.
XRA sa1 sa2 vss rppd w=0.5u l=182u
XRB sb1 sb2 vss rppd w=0.5u l=182u

* Proportional path: 0.5 pF MIM (18.3 um square) across each degeneration resistor, so the loop is
* a conductance from 3.4 MHz to about 70 MHz (header). 0.34 pF (15 um) read 2 to 3 degrees more at
* ss_hot on n2 with unity gain down to 20 MHz; 0.73 pF (22 um) lost 5 degrees there.
XCDA sa1 sa2 cap_cmim w=18.3u l=18.3u
XCDB sb1 sb2 cap_cmim w=18.3u l=18.3u

* Tails: one vbn finger (10 um by 0.5 um, 25 uA) a device.
XTA1 sa1 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTA2 sa2 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB1 sb1 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XTB2 sb2 vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Mirror: 20 um by 0.5 um in two fingers, 50 uA each, the W/L of the units' loads' density. The
* first 80 um by 2 um put the pole of x (3.5 pF of mirror gates on MPX's 1/gm) near 27 MHz (hand
* estimate), a lag
* on the sense half of the signal at the new unity gain; at 0.5 um it is 16 times smaller (7 to 10
* degrees more on n2 at ss_hot than 2 um; 40 um by 1 um read 3.5 degrees less than 0.5 um). Cost:
* the shorter channel's Vsg differs from the loads' by a few mV, which the loop's gain turns into
* the node common-mode errors below, and about twice the first mirror's mismatch (still under the
* tail fingers' share through R).
XMPX x x vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMPY vcmfb x vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* Miller capacitors, 0.75 pF a node (22.36 um square MIM): part of the divider onto vcmfb (with
* CD) and of each node's capacitance. In the first design 0.38 pF made both loops unstable and 1 pF
* helped, but 1 pF costs
* 0.25 pF a side of node capacitance.
XCC1 ap vcmfb cap_cmim w=22.36u l=22.36u
XCC2 an vcmfb cap_cmim w=22.36u l=22.36u

* Sleep: MU1 pulls vcmfb to vdd (the units' loads and cascode bias off), MU2 pulls x to vdd
* (MPY off); MNP pulls vbn to vss beside the bias block's own pull, so the four tails are off
* whatever drives vbn. CD adds no DC path.
XMU1 vcmfb pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMU2 x pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNP vbn pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends hoplin_gmc_cmfb
