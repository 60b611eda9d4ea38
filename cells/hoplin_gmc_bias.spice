* hoplin_gmc_bias: the IF filter's bias: the 25 uA reference with its PD switch, the tails' gate
* vbn, the units' cascode gate vcg and the common-mode level vcm of every filter node.
*
* vbn: the 25 uA reference enters at IBIASF through the series PD switch MNS into MD, the diode of
* one tail finger (10 um by 0.5 um). Every NMOS current source of the filter is a whole number of
* such fingers on vbn: a unit's tail is ten (250 uA). It is a plain mirror from the reference, so it
* needs no start-up circuit: vbn rises once the reference finds its path. Its error at low Vds
* comes from the finger itself. MD sits at Vds = vbn (0.25 to 0.40 V over corners), and the
* current of the L = 0.5 um finger keeps rising with Vds, so a tail with its drain at 0.15 V
* carries 0.78 (ss_cold) to 0.92 (ff_hot) of 250 uA.
*
* vcm: a replica of one unit's half-circuit at 1/3. MR is four 5 um fingers of the pair, at about
* the pair's 10.4 uA a finger, diode-connected onto RR, one rppd: Rs scaled by 12 (7.8 kohm) plus
* the tail node's level at a finger's current, at four times the width. So vcm = Vgs(pair) + I Rs +
* V(tail node), and the pair's Vgs moves vcm over process and temperature as it moves the units'
* inputs. ss_cold is the corner that sets the PMOS loads' headroom; there the units' tail node
* sits about 22 mV above the finger's vdss (the block's development runs, at 1/12).
* MR's current comes from a finger on vbn (MN1) through the PMOS mirror MPA/MPB (5:8).
* vcm feeds gates (the CMFBs' sense) and, through Rin, the input coupling: after a wake it must
* charge both Cac. At 1/12 (one finger, 10 to 14 uA) the filter took about 0.9 us to come within
* 1 dB of its final gain at tt; at 1/3 about 0.5 us (design notes, item 46).
* vcg: MPC on the PMOS mirror into MDC on RB (below), added after the development runs (design
* notes, item 43).
*
* Figures from the block's development runs at the four corners (tt, ss_cold, ss_hot, ff_hot;
* outside the project, not kept), before vcg was added and with vcm at 1/12 (the same current
* density, so the same levels). The unit's tail node is the implied one: a unit's pair with its
* drains at vcm and its tail on vbn. The block's current has grown since by about 35 uA (vcm at
* 1/3) and 24 uA (vcg).
*   vcm                          0.670  0.729  0.680  0.601 V
*   tail node                    0.156  0.131  0.147  0.171 V   (finger's vdss 0.137 0.110 0.158 0.161)
*   VDD - vcm                    0.530  0.351  0.400  0.719 V
*   tail current there           216    191    209    236 uA
*   block current from VDD       68.0   60.6   63.4   74.3 uA  (the reference's 25 uA included)
*   sleep current from VDD       0.7 nA, 0.02 nA, 0.9 nA and 40 nA (ff_hot)
*
* Power-down (pdi high, pdb low): MNS opens the IBIASF path (the reference stays live outside and
* finds no path), MNP1 pulls vbn and MNP2 vcm to VSS, and MPP pulls the PMOS mirror's gate pb to
* VDD while MNS2 opens MN1's drain. Every branch is off.

.subckt hoplin_gmc_bias ibiasf vbn vcm vcg pdi pdb vdd vss

* Series PD switch on the reference: NMOS, on with pdb high. vbn is low (0.25 to 0.40 V), so an
* NMOS gets 0.68 V or more of gate drive, where a PMOS would get only about vbn. Two 4 um fingers:
* the drop at 25 uA is 21 mV at ss_cold, well inside the reference's compliance.
* Junctions: two fingers, drain shared: ad = 4u*0.38u, as = 4u*2*0.34u.
XMNS ibiasf pdb vbn vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* The reference diode: one tail finger, exactly the finger that the tails repeat.
XMD vbn vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vcm's current: one tail finger on vbn (MN1, 26 to 35 uA at its Vds of 0.45 to 0.8 V) into the
* PMOS diode MPA, five 4 um by 1 um fingers. MPB, eight of the same fingers, gives MR 40 to 56 uA.
* L = 1 um and 5 uA a finger keep MPB in saturation at the 0.35 V of Vsd it has at ss_cold, the
* same as the units' PMOS loads.
XMN1 n1d vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPA pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XMPB vcm pb vdd vdd sg13_lv_pmos w=32u l=1u ng=8 as=7.28p ad=6.08p ps=51.52u pd=41.04u
* MNS2 stacks an off switch on MN1 in sleep. With pb pulled to VDD, MN1 alone leaked 0.26 uA at
* ff_hot; stacked, the block leaks 40 nA there, half of it the reference's own output. Two 4 um
* fingers: it drops about 50 mV when on (2 um dropped 0.14 V and took 2 uA off MR).
XMNS2 pb pdb n1d vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* The replica: four 5 um fingers of the pair (w=60u ng=12 in the unit), diode-connected, at about
* the pair's density. RR (2 um by 34 um, a quarter of the 0.5 um by 34 um of one finger's replica,
* about 18 kohm at tt) is 12 Rs plus the tail node's level at a finger's current, at four times
* the width. Its length sets the tail node: at one finger, 30 um gave 0.119 V at ss_cold (10 mV
* above vdss); 34 um gives 0.131 V. Each um adds about 6 mV at ss_cold.
* A denser replica (1.25 um or 2.5 um wide, RR shortened to match) did not track vdss better over
* temperature (0.118 to 0.133 V from ss_cold to ss_hot, against 0.119 to 0.132 V for 5 um).
XMR vcm vcm sr vss sg13_lv_nmos w=20u l=0.13u ng=4 as=5.1p ad=3.8p ps=31.36u pd=21.52u
XRR sr vss vss rppd w=2u l=34u

* vcg, the units' cascode gates: MPC (four of MPB's fingers on pb, 20 to 28 uA) into MDC, a fifth
* of a cascode at its density (20 um by 0.5 um against the cascodes' 100 um, about 1.2 uA/um
* against 1.1), on RB (1 um by 80 um, about 20 kohm): the pair's drains sit about RB's drop, near
* 0.45 V at tt, under the cascodes. Twice the first branch's current, so that vcg's 13 pF of gates
* settle sooner after a wake (design notes, item 46). It replaced a bias inside each unit that hung on vcmfb (design
* notes, item 43). vcg carries the gates of sixteen cascodes, about 13 pF: that is its decoupling.
XMPC vcg pb vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=4.4p ad=3.04p ps=28.52u pd=17.52u
XMDC vcg vcg xb vss sg13_lv_nmos w=20u l=0.5u ng=4 as=5.1p ad=3.8p ps=31.36u pd=21.52u
XRB xb vss vss rppd w=1u l=80u

* Power-down pulls: small, since they only hold nodes that have no current behind them.
XMNP1 vbn pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP2 vcm pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNP3 vcg pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPP pb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends hoplin_gmc_bias
