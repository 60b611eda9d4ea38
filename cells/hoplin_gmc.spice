* hoplin_gmc: Hoplin's IF gm-C bandpass filter, f0 100 MHz (trimmed), Q 3, midband gain 0 dB.
*
* Second-order gm-C bandpass on one unit transconductor (hoplin_gmc_unit, the mixer's technique:
* an rppd-degenerated NMOS pair whose Gm tends to 1/Rs, so f0 tracks Rs*C):
*   gm_in (1 unit)  input -> n1             gm_q (1 unit)  n1 -> n1, negative: the loss that sets Q
*   gm_1  (3 units) n1 -> n2                gm_2 (3 units) n2 -> n1, negative
*   C1 dv1/dt = gm_in vin - gm_q v1 - gm_2 v2,  C2 dv2/dt = gm_1 v1
*   H(s) = (gm_in/C1) s / (s^2 + s gm_q/C1 + gm_1 gm_2/(C1 C2))
* With C1 = C2 = C: f0 = 3 Gm/(2 pi C), Q = 3 and the midband gain gm_in/gm_q = 1 by unit ratio,
* which holds over corners. n1 is the output (outp/outn) and drives the next stage's 1 pF a side;
* no resistor loads it (a resistor would sit beside gm_q, set the gain and pull Q down). Each unit's
* loads take the gate level of its node pair's CMFB (hoplin_gmc_cmfb, one on n1, one on n2). The
* 5-bit MIM banks (hoplin_gmc_trim, one per node pair, t4 the most significant) set C1 and C2 alike;
* hoplin/trim.py finds the code that puts f0 nearest 100 MHz. hoplin_gmc_bias takes the 25 uA
* reference at IBIASF (opened in sleep) and gives the tails' gate vbn and the common-mode level vcm.
*
* Ports: inp/inn take the mixer's IF through on-chip MIM coupling; pd high is sleep, as for the
* mixer; t0..t4 static CMOS trim code, which holds f0 near 100 MHz only at the supply and
* temperature where it was found (f0 follows Gm, and Gm = 1/(Rs + 1/gm) moves with both): the
* system finds it again as they move; vdd, vss.

.include hoplin_gmc_unit.spice
.include hoplin_gmc_cmfb.spice
.include hoplin_gmc_trim.spice
.include hoplin_gmc_bias.spice

.subckt hoplin_gmc inp inn outp outn pd ibiasf t0 t1 t2 t3 t4 vdd vss

* PD buffer: two static inverters, pd -> pdb -> pdi, so the blocks see clean levels; small, since
* they drive only the gates of the pulls and switches.
XPB1P pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB1N pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB2P pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPB2N pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Input coupling: MIM Cac, 4 pF a side (51.6 um square), onto rppd Rin to vcm, about 20 kohm
* (0.5 um by 38 um: 76 squares): the high-pass corner 1/(2 pi Rin Cac) near 2 MHz, below the
* plan's 5 MHz. At 100 MHz the source's 270 ohm and Cac (0.4 kohm) stand in series with gm_in's
* gate (about 75 fF with its wiring) and Rin: the divider costs about 0.28 dB (2 pF cost 0.44 dB,
* which the gain row could not spare: design notes, item 41). Rin Cac, 80 ns, is also how fast
* gm_in's gates follow vcm after a wake (40 kohm read 0.07 dB more gain and a slower wake). The
* mixer sees gm_in's gate and the wiring, well under the 1 pF a side its rows assume. Rin's noise
* at the gate is divided by Rin against the source: under 1 nV/sqrt(Hz).
XCAP inp gip cap_cmim w=51.6u l=51.6u
XCAN inn gin cap_cmim w=51.6u l=51.6u
XRIP gip vcm vss rppd w=0.5u l=38u
XRIN gin vcm vss rppd w=0.5u l=38u

* Eight units. gm_q and gm_2 feed back negatively: their outputs cross (outp of the unit onto outn).
XGIN gip gin outp outn vcf1 vcg vbn vdd vss hoplin_gmc_unit
XGQ outp outn outn outp vcf1 vcg vbn vdd vss hoplin_gmc_unit
XG1A outp outn n2p n2n vcf2 vcg vbn vdd vss hoplin_gmc_unit
XG1B outp outn n2p n2n vcf2 vcg vbn vdd vss hoplin_gmc_unit
XG1C outp outn n2p n2n vcf2 vcg vbn vdd vss hoplin_gmc_unit
XG2A n2p n2n outn outp vcf1 vcg vbn vdd vss hoplin_gmc_unit
XG2B n2p n2n outn outp vcf1 vcg vbn vdd vss hoplin_gmc_unit
XG2C n2p n2n outn outp vcf1 vcg vbn vdd vss hoplin_gmc_unit

* Common-mode feedback, one per node pair: n1 carries five units' loads, n2 three.
XCM1 outp outn vcm vcf1 vbn pdi pdb vdd vss hoplin_gmc_cmfb
XCM2 n2p n2n vcm vcf2 vbn pdi pdb vdd vss hoplin_gmc_cmfb

* Trim banks, one per node pair, the same code on both.
XTR1 outp outn t0 t1 t2 t3 t4 vdd vss hoplin_gmc_trim
XTR2 n2p n2n t0 t1 t2 t3 t4 vdd vss hoplin_gmc_trim

* Fixed MIM: n1 carries the next stage's 1 pF a side outside, and inside five units' outputs
* (0.13 pF each a side), four units' inputs (0.055 pF), its CMFB's Miller capacitor (0.75 pF) and
* the bank's off residual (0.07 pF): about 2.75 pF a side before its bank, so it needs no fixed
* capacitor. n2 carries three outputs, three inputs, its CMFB's 0.75 pF and the bank's residual,
* about 1.43 pF: C2F (29.7 um square MIM, 1.32 pF) makes C2 equal to C1.
XC2FP n2p vss cap_cmim w=29.7u l=29.7u
XC2FN n2n vss cap_cmim w=29.7u l=29.7u

* Bias: the 25 uA reference, the tails' gate vbn, the cascodes' gate vcg and the common-mode
* level vcm.
XBIAS ibiasf vbn vcm vcg pdi pdb vdd vss hoplin_gmc_bias

* Estimated wire loads until the filter is drawn (the kit's cparasitic): the node pairs run along
* eight units, a CMFB and a bank, about 0.4 mm of metal each, 60 fF; the input gates 20 fF.
* n1 is the output pair outp/outn; n2 is n2p/n2n.
XWN1P outp vss cparasitic c=60f
XWN1N outn vss cparasitic c=60f
XWN2P n2p vss cparasitic c=60f
XWN2N n2n vss cparasitic c=60f
XWGP gip vss cparasitic c=20f
XWGN gin vss cparasitic c=20f

.ends hoplin_gmc
