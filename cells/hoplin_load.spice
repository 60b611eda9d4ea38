* hoplin_load: the rppd load network of Hoplin.
*
* One rppd resistor from VDD to each IF output. It sets the IF common mode (VDD less I0*RL, about
* VDD - 0.33 V with I0 = 1.15 mA) and, with the 1 pF per side that the next stage presents and the
* estimated wiring, keeps the output pole near 470 MHz, well above the 100 MHz IF:
* RL_eff = 290 ohm || 5 kohm (half of the 10 kohm across) = 274 ohm; 274 ohm * 1.25 pF = 0.34 ns.
* RL: 4 um wide (1.15 mA, 0.29 mA/um), 1.05 squares plus heads = 290 ohm at typical; the pair is
* drawn common-centroid, since RL mismatch times I0 is the first term of the IF offset.

.subckt hoplin_load ifp ifn vdd vss
XRLP vdd ifp vss rppd w=4u l=4.2u
XRLN vdd ifn vss rppd w=4u l=4.2u
.ends hoplin_load
