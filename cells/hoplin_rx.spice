* hoplin_rx: Hoplin's receive chain, the level above the mixer and its IF filter.
*
* The mixer (hoplin: 1.9 GHz RF, 1.8 GHz LO, 100 MHz IF) drives the IF gm-C bandpass (hoplin_gmc)
* on the nets ifp/ifn; the filter's MIM input coupling sets its own input common mode, so the
* mixer's IF common mode (0.75 to 1.04 V over corners) does not reach it. Into the filter's input
* the mixer works at its Thevenin gain, about 0.46 dB above its gain into the specification's
* 10 kohm and 1 pF. One PD pin sleeps both (high is sleep); IBIAS (50 uA) and IBIASF (25 uA) are
* the two references, each opened by its own block in sleep.
*
* Estimated wire load until the two are drawn together: the IF pair runs about 0.1 mm from the
* mixer's pins to the filter's coupling capacitors, 20 fF a side (the kit's cparasitic).

.include hoplin.spice
.include hoplin_gmc.spice

.subckt hoplin_rx rfp rfn lop lon outp outn pd ibias ibiasf t0 t1 t2 t3 t4 vdd vss
XMIX rfp rfn lop lon ifp ifn pd ibias vdd vss hoplin
XGMC ifp ifn outp outn pd ibiasf t0 t1 t2 t3 t4 vdd vss hoplin_gmc
XWIP ifp vss cparasitic c=20f
XWIN ifn vss cparasitic c=20f
.ends hoplin_rx
