* hoplin_quad: the LO switching quad of Hoplin.
*
* M3..M6 commutate the RF pair's currents at xa and xb onto the IF outputs at the LO rate. The LO is
* AC-coupled by MIM capacitors onto the switch gates glop and glon, which are biased from vlb (the
* bias replica's switch-gate level) through rppd resistors. glop and glon stay inner nets of this
* cell so that benches can hold them by name (xquad.glop, xquad.glon).
*
*   IFP <- M3 (xa, glop) + M5 (xb, glon)        IFN <- M4 (xa, glon) + M6 (xb, glop)
*
* Each pair carries I0 = 2.0 mA; at the LO crossing each switch carries 1.0 mA at 13 uA/um,
* which keeps the overdrive near 0.1 V, so that the LO on each gate (about 0.27 V peak) steers
* the whole current. hoplin_bias holds a one-finger replica (3.75 um) of a switch at the same
* density.
* The LO-bias resistors' bypass switches sit here, beside the gates they bypass, driven by the
* wake block's pre/preb; PD high holds pre low. PD also pulls both gates to VSS at once (pdi), so
* the quad stops within a nanosecond of PD: through their 5 kohm the gates followed vlb down in
* about 6 ns, and a 20 ns sleep drew 7 to 8 uA at the hot corners (duty bench; design notes).

.subckt hoplin_quad lop lon xa xb ifp ifn vlb pre preb pdi vdd vss

* LO coupling: 1 pF MIM (26 um square) against about 0.15 pF of two switch gates and wiring:
* about 0.87 of the LO reaches the gates (0.5 pF gave 0.77 and 0.45 dB less gain).
XCLP lop glop cap_cmim w=26u l=26u
XCLN lon glon cap_cmim w=26u l=26u

* Gate bias from vlb: 5 kohm rppd; R*C about 6 ns, far above the LO period, so the LO is not
* shunted (5 kohm against 90 ohm of the coupling capacitor at 1.8 GHz).
XRLP vlb glop vss rppd w=0.5u l=9.6u
XRLN vlb glon vss rppd w=0.5u l=9.6u
* Bypass transmission gates, on only during the wake pulse (vlb is about 1 V: the PMOS passes it).
XMLNP vlb pre glop vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLPP vlb preb glop vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMLNN vlb pre glon vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLPN vlb preb glon vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Power-down pulls on the gates: 1 um, about 1 fF on each gate.
XMQP glop pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMQN glon pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Switches: 75 um (20 fingers of 3.75 um), minimum length for speed. Each source sits on xa or
* xb, whose capacitance splits the RF current (plan: C(xa) <= 200 fF). At I0 = 2.0 mA, 60 um
* switched less sharply (switching factor 2.7 dB at ff_hot, noise bench) and cost 0.1 to 0.2 dB
* of gain and 0.1 to 0.4 dB of IIP3 (design notes, the IIP3 re-trade, attempt 3).
* Junctions: as = 3.75u*(2*0.34u + 9*0.38u) = 15.37p, ad = 3.75u*0.38u*10 = 14.25p.
XM3 ifp glop xa vss sg13_lv_nmos w=75u l=0.13u ng=20 as=15.37p ad=14.25p ps=90.7u pd=82.6u
XM4 ifn glon xa vss sg13_lv_nmos w=75u l=0.13u ng=20 as=15.37p ad=14.25p ps=90.7u pd=82.6u
XM5 ifp glon xb vss sg13_lv_nmos w=75u l=0.13u ng=20 as=15.37p ad=14.25p ps=90.7u pd=82.6u
XM6 ifn glop xb vss sg13_lv_nmos w=75u l=0.13u ng=20 as=15.37p ad=14.25p ps=90.7u pd=82.6u

.ends hoplin_quad
