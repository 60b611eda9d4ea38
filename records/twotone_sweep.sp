* Hoplin twotone_sweep record: fundamentals and IM3 products at one two-tone level a run
*
* The circuit is records/twotone_circuit.spice (the twotone bench's tones); emf_tone, the peak
* EMF of one tone, is set a run (signoff sim --at emf_tone=...; records/run.py gives -40 to
* -20 dBm available a tone in 5 dB steps). One 300 ns transient; records/post_twotone.py takes one
* DFT a tone over 100 to 300 ns, of the IF and of the source EMF.
* Time-step ceiling 5 ps, as the twotone bench: on the reduced extracted netlist the two-tone
* reads 0.12 dB low at 10 ps and agrees with Magic's finger-by-finger netlist at 5 ps (design
* notes, item 36).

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
