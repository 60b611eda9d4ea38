* Hoplin mm_record: gain and IIP3 of one mismatch sample, one two-tone transient at -30 dBm a tone
*
* The line below asks for the kit's mismatch models (signoff loads its own copy, seeded for the
* sample). The circuit is records/twotone_circuit.spice at its default emf_tone of 28.28 mV
* (-30 dBm available a tone); one 300 ns transient, one DFT a tone over 100 to 300 ns:
* records/post_twotone.py --one-level (gain from the lower tone's fundamental; IIP3 from this one
* level, assuming the 3:1 slope that the twotone bench checks between two levels).
* Time-step ceiling 5 ps, as the twotone bench: on the reduced extracted netlist the two-tone
* reads 0.12 dB low at 10 ps and agrees with Magic's finger-by-finger netlist at 5 ps (design
* notes, item 36).

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include twotone_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(erfp) v(erfn)
tran 5p 300n 0 5p
wrdata twotone.dat v(ifp) v(ifn) v(erfp) v(erfn)
.endc
.end
