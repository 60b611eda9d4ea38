* hoplin_gm: the rppd-degenerated RF transconductor of Hoplin, with its PMOS current bleeds.
*
* Pseudo-differential common-source pair, no tail. Each side: RF coupled on chip by a MIM
* capacitor onto the gate, gate biased from vbn through an rppd resistor, source degenerated to
* VSS by an rppd resistor Rs. Gm = gm/(1 + gm*Rs) tends to 1/Rs: the degeneration buys IIP3 with
* noise, and that trade is the design. A PMOS bleed from VDD into each drain (xa, xb) carries a
* third of the RF current, so the switching quad carries I0 = two thirds, and hoplin_load's PMOS
* feeds take half of I0 past the load resistors, so the 1.2 V stack keeps its headroom.
*
* Operating point at typical (set by hoplin_bias through vbn and vbp; bias bench):
*   I(M1) = 3.0 mA, bleed 1.0 mA, I0 = 2.0 mA into the quad pair; Rs = 25.6 ohm, gm*Rs about
*   0.9; V(s1) = 0.08 V, V(xa) about 0.43 V.
* Why I0 is two thirds of the RF current (design notes, the IIP3 re-trade): the mixer's IM3 is
* made at xa and past it, where the RF current commutates on the quad's own current: the Gm stage
* held alone reads +6.4 dBm against -1.9 dBm for the whole first circuit (twotone_gm and twotone
* benches, tt), and I0 from 1.2 to 2.0 mA is worth about 2 dB of IIP3.
*
* pre/preb: the wake block's level-seeking precharge. While pre is high a transmission gate
* shorts Rb, so the gate follows vbn itself instead of through Rb*(Cc + Cgs); it never dumps a
* charge of its own. PD high holds pre low.
*
* Matched pairs are separate instances (a copy made with m shares one mismatch draw).
* M1, M2: 40 fingers of 6 um a side, as four 10-finger instances; hoplin_bias holds a one-finger
* replica of the same finger (the ratio N = 40 sets the current).

.subckt hoplin_gm rfp rfn xa xb vbn vbp pre preb vdd vss

* RF coupling: 4 pF MIM (52 um square) against about 0.3 pF of gate (Miller included): most of
* the RF EMF reaches the gate, and at 1.9 GHz its 21 ohm is small beside the 50 ohm source.
XCCA rfp ga cap_cmim w=52u l=52u
XCCB rfn gb cap_cmim w=52u l=52u

* Gate bias: 1 kohm rppd from vbn. The gate's impedance at the tones' difference frequency (10 MHz
* for the two-tone test) is Rb, since Cc is no short there: with 5 kohm the even-order product
* at the gates remixed into an IM3 that was 1.5 dB worse on the lower side than on the upper
* (design notes, the IIP3 re-trade); 1 kohm evens the sides. At 1.9 GHz it shunts a node of about
* 50 ohm: about 5% of the source's noise and 0.2 dB of gain.
XRBA vbn ga vss rppd w=0.5u l=1.9u
XRBB vbn gb vss rppd w=0.5u l=1.9u
* Rb bypass, on only during the wake pulse (transmission gates: vbn is about 0.65 V).
XMBNA vbn pre ga vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPA vbn preb ga vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBNB vbn pre gb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPB vbn preb gb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RF pair: 240 um a side, minimum length for fT (a longer channel barely raises ro on this kit,
* and costs gate capacitance); 3.0 mA puts it near gm/Id = 12.5, where gm is large enough for a
* real degeneration without a large Rs drop. 156 um (gm 31 mS) gave 1 dB less gain.
* Each side is four separate 10-finger devices (A..D, drawn common-centroid with the other
* side): the kit draws one length and width error an instance, and one 24-finger instance put the
* whole of it on I0 (design notes, I0 under mismatch). 6 um fingers: the replica is one finger,
* and N = 40 fingers set I0 = 40 x 50 uA.
* Junctions by the kit's even-finger rule (end source strips 0.34 um, inner strips 0.38 um):
* as = 6u*(2*0.34u + 4*0.38u) = 13.2p, ad = 6u*0.38u*5 = 11.4p, ps = 76.4u, pd = 63.8u.
XM1A xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM1B xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM1C xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM1D xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM2A xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM2B xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM2C xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u
XM2D xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* Degeneration: 25.6 ohm rppd, 20 um wide (3.0 mA, 0.15 mA/um), 0.085 squares plus heads;
* drop 0.08 V. 30 ohm bought 0.7 dB of IIP3 at ss_hot for 0.6 dB of gain there (design notes,
* the IIP3 re-trade, attempt 2): I0 and the load's headroom are the better levers.
XRSA s1 vss vss rppd w=20u l=1.7u
XRSB s2 vss vss rppd w=20u l=1.7u

* Bleeds: 40 fingers of 1.33 um at L = 0.26 um (25 uA a finger, mirrored from the 3-finger diode
* MPD in hoplin_bias; hoplin_bias's MPR is one finger), 1.0 mA a side. The longer channel lowers
* the bleed's gm (its noise current lands on xa unconverted by the degeneration) and improves the
* mirror; Vsd about 0.77 V at typical.
* Junctions: as = 1.33u*(2*0.34u + 19*0.38u) = 10.507p, ad = 1.33u*0.38u*20 = 10.108p.
XMP1 xa vbp vdd vdd sg13_lv_pmos w=53.2u l=0.26u ng=40 as=10.507p ad=10.108p ps=71.66u pd=68.4u
XMP2 xb vbp vdd vdd sg13_lv_pmos w=53.2u l=0.26u ng=40 as=10.507p ad=10.108p ps=71.66u pd=68.4u

.ends hoplin_gm
