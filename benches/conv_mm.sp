* Hoplin conversion gain under mismatch: one mismatch sample a run
*
* The line below asks for the kit's mismatch models (signoff loads its own copy, seeded for the
* sample); the circuit and stimulus are benches/conv_circuit.spice, as in the conv bench. The run
* is shorter than conv's, whose power row needs the later window: settle 30 ns, one DFT over 10 ns
* (1 IF, 19 RF and 18 LO periods), benches/conv.py --window 30 40. On the extracted mixer without
* mismatch the gain read from 30 to 40 ns lies 0.005 dB (ss_hot, the row's corner), 0.010 dB (tt)
* and 0.015 dB (ff_hot) above the one from 100 to 200 ns (design notes, item 35): each sample
* costs 40 ns of transient.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include conv_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 40n 0 10p
wrdata conv.dat v(ifp) v(ifn) i(vdd) v(vdd)
.endc
.end
