* Hoplin conv: conversion gain, supply power and IF common mode, the whole mixer on transistors
*
* The circuit and stimulus are benches/conv_circuit.spice. Settle 60 ns, then one DFT over 10 ns
* (1 IF, 19 RF and 18 LO periods): benches/conv.py. On the extracted mixer the gain read from 60 to
* 70 ns lies 0.002 to 0.005 dB above the one from 100 to 200 ns, and the power 0.010 mW above, at tt,
* ss_hot and ff_hot (design notes, item 35): the run stops at 70 ns.

.include conv_circuit.spice

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 70n 0 10p
wrdata conv.dat v(ifp) v(ifn) i(vdd) v(vdd)
.endc
.end
