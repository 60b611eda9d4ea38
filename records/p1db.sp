* Hoplin p1db record: conversion gain against RF level, the whole mixer on transistors
*
* The circuit and stimulus are the conv bench's (benches/conv_circuit.spice): RF 1.9 GHz from
* 100 ohm differential, LO 1.8 GHz at 600 mV peak differential EMF, IF load 1 pF a side and
* 10 kohm across. The RF peak EMF emf_rf is set a run (signoff sim --at emf_rf=...; records/run.py
* gives -30 to +3 dBm available). Settle 50 ns, then one DFT over 100 ns (10 IF, 190 RF and 180
* LO periods), and one over each half of it to show the window is settled: records/post_p1db.py.
* The source EMF is written too, so the post script reads the input level from the run itself.

.include ../benches/conv_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ifp) v(ifn) v(erfp) v(erfn)
tran 5p 150n 0 10p
wrdata p1db.dat v(ifp) v(ifn) v(erfp) v(erfn)
.endc
.end
