* Hoplin conversion gain under mismatch: one mismatch sample a run
*
* The line below asks for the kit's mismatch models (signoff loads its own copy, seeded for the
* sample); the circuit and stimulus are benches/conv_circuit.spice, as in the conv bench. The run
* is shorter than conv's: settle 60 ns, one DFT over 50 ns (5 IF periods), benches/conv.py
* --window 60 110. On the extracted mixer (full run of 2026-12-25) the gain read from 60 to 110 ns
* lies 0.0016 to 0.0026 dB above the one from 100 to 200 ns at tt, ss_cold and ff_hot: each
* sample costs 110 ns of transient instead of 200.

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.include conv_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 110n 0 10p
wrdata conv.dat v(ifp) v(ifn) i(vdd) v(vdd)
.endc
.end
