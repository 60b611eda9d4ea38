* hoplin_gm: the rppd-degenerated RF transconductor of Hoplin, with its PMOS current bleeds.
*
* Pseudo-differential common-source pair, no tail. Each side: RF coupled on chip by a MIM
* capacitor onto the gate, gate biased from vbn through an rppd resistor, source degenerated to
* VSS by an rppd resistor Rs. Gm = gm/(1 + gm*Rs) tends to 1/Rs: the degeneration buys IIP3 with
* noise, and that trade is the design. A PMOS bleed from VDD into each drain (xa, xb) carries 60%
* of the RF current, so the switching quad and the load see only I0 = 40% and the 1.2 V stack
* keeps its headroom.
*
* Operating point at typical (set by hoplin_bias through vbn and vbp):
*   I(M1) = 2.9 mA, bleed 1.7 mA, I0 = 1.15 mA into the quad pair; gm(M1) about 36 mS,
*   Rs = 25.6 ohm, gm*Rs about 0.9, Gm about 19 mS; V(s1) = 0.07 V, V(xa) about 0.39 V.
*
* pre/preb: the wake block's level-seeking precharge. While pre is high a transmission gate
* shorts Rb, so the gate follows vbn itself instead of through Rb*(Cc + Cgs); it never dumps a
* charge of its own. PD high holds pre low.
*
* Matched pairs are separate instances (a copy made with m shares one mismatch draw).
* M1, M2: 24 fingers of 10 um a side, as four 6-finger instances; hoplin_bias holds a one-finger
* replica of the same finger (the ratio N = 24 sets the current).

.subckt hoplin_gm rfp rfn xa xb vbn vbp pre preb vdd vss

* RF coupling: 4 pF MIM (52 um square) against about 0.3 pF of gate (Miller included): most of
* the RF EMF reaches the gate, and at 1.9 GHz its 21 ohm is small beside the 50 ohm source.
XCCA rfp ga cap_cmim w=52u l=52u
XCCB rfn gb cap_cmim w=52u l=52u

* Gate bias: 5 kohm rppd from vbn. At 1.9 GHz it shunts a node of about 50 ohm, so its noise is
* about 1% of the source's (negligible); Rb*(Cc + Cgs) = 22 ns, bypassed by the precharge.
XRBA vbn ga vss rppd w=0.5u l=9.6u
XRBB vbn gb vss rppd w=0.5u l=9.6u
* Rb bypass, on only during the wake pulse (transmission gates: vbn is about 0.65 V).
XMBNA vbn pre ga vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPA vbn preb ga vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBNB vbn pre gb vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBPB vbn preb gb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* RF pair: 240 um a side, minimum length for fT (a longer channel barely raises ro on this kit,
* and costs gate capacitance); 2.9 mA puts it near gm/Id = 12.5, where gm is large enough for a
* real degeneration without a large Rs drop. 156 um (gm 31 mS) gave 1 dB less gain.
* Each side is four separate 6-finger devices (A..D, to be drawn common-centroid with the other
* side): the kit draws one length and width error an instance, and one 24-finger instance put the
* whole of it on I0 (design notes, I0 under mismatch).
* Junctions by the kit's even-finger rule (end source strips 0.34 um, inner strips 0.38 um):
* as = 10u*(2*0.34u + 2*0.38u) = 14.4p, ad = 10u*0.38u*3 = 11.4p, ps = 82.9u, pd = 62.3u.
XM1A xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM1B xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM1C xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM1D xa ga s1 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM2A xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM2B xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM2C xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XM2D xb gb s2 vss sg13_lv_nmos w=60u l=0.13u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u

* Degeneration: 25.6 ohm rppd, 20 um wide (2.9 mA, 0.15 mA/um), 0.085 squares plus heads;
* drop 0.075 V. 36 ohm gave IIP3 -0.1 dBm but 0.8 dB less gain at typical: the trade is set
* here, at about -1.5 dBm IIP3 (tt, two tones at -30 dBm) for about 6 dB of gain.
XRSA s1 vss vss rppd w=20u l=1.7u
XRSB s2 vss vss rppd w=20u l=1.7u

* Bleeds: 24 fingers of 4 um at L = 0.26 um (75 uA a finger, mirrored from the one-finger diode
* in hoplin_bias). The longer channel lowers the bleed's gm (its noise current lands on xa
* unconverted by the degeneration) and improves the mirror; Vsd about 0.75 V at typical.
XMP1 xa vbp vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XMP2 xb vbp vdd vdd sg13_lv_pmos w=96u l=0.26u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u

.ends hoplin_gm
