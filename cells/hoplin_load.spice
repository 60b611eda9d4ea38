* hoplin_load: the load network of Hoplin: rppd loads and PMOS current feeds.
*
* One rppd resistor RL from VDD to each IF output sets the gain and, with the 1 pF per side that
* the next stage presents and the estimated wiring, keeps the output pole near 400 MHz, well
* above the 100 MHz IF: RL_eff = 290 ohm || 5 kohm (half of the 10 kohm across) = 274 ohm.
* RL: 4 um wide, 1.05 squares plus heads = 290 ohm at typical; the pair is drawn
* common-centroid, since RL mismatch times its current is the first term of the IF offset.
*
* Current feeds: a PMOS from VDD into each IF output carries half of the quad's I0 (1.0 mA of
* 2.0 mA), so RL carries only 1.0 mA: its drop is 0.29 V in place of 0.58 V, and those volts go
* to the switches' Vds, where the IF swing drove them toward triode (design notes, the IIP3
* re-trade). The feeds mirror the diode MPF in hoplin_bias (vbf, 2 fingers of the same 6 um by
* 0.5 um finger, 50 uA), so they track the reference. L = 0.5 um: at 0.26 um the feeds' output
* conductance shunted RL and cost 0.2 dB of gain at every corner. Cost: their current noise
* lands on the IF unconverted (noise bench), and their mismatch adds IF offset.
* Junctions: as = 6u*(2*0.34u + 19*0.38u) = 47.4p, ad = 6u*0.38u*20 = 45.6p.

.subckt hoplin_load ifp ifn vbf vdd vss
XRLP vdd ifp vss rppd w=4u l=4.2u
XRLN vdd ifn vss rppd w=4u l=4.2u
XMFP ifp vbf vdd vdd sg13_lv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u
XMFN ifn vbf vdd vdd sg13_lv_pmos w=240u l=0.5u ng=40 as=47.4p ad=45.6p ps=267.8u pd=255.2u
.ends hoplin_load
